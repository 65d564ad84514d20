# Information leakage: mutual information per sample under Gaussian noise

Made by `make reports` (`bench/sweep.sh` traces, then `bench/leakage_report.py`, MI by `bench/mi.py`, checked on a known answer by `tests/mi_known.py` in `make check`).

Supply current: 2N-2N2P gates, the current the gate draws from its own PC (extracted netlist, real adbuf drivers, equal loads on X and X_N); kit cells, the gate's DC supply (kit inv_1 drivers). One window per evaluated cycle (2N-2N2P: from the start of PC's ramp-up; kit: from the input change), 400 samples a window, each the mean current over its 1/400 of the window (the charge in it over its width, as an acquisition at that rate with an ideal anti-alias filter records it). s = the input code of the cycle, v = the code before it, known to the adversary as in the paper's eq. 4; every ordered (v, s) occurs once; Pr[s], Pr[v] uniform. MI = H[S] - H[S|L] per sample, integrated over each Gaussian of the mixture by Gauss-Hermite quadrature (96 nodes); noise sigma from 1e-9 A to 1e-3 A, 25 values. Worst sample = the largest MI over the window. Noise threshold = the sigma above which the worst sample carries less than 0.01 bit. The routed PRESENT S-box (`bench/sbox_spice.sh` with SBOX_FULL, tt, T = 40 ns, every ordered pair of its 16 inputs) is the summed current of PC0..PC3 over one period from PC0's rise, listed under load 10.

## Noise threshold (A) by PC / clock frequency

| cell | load (fF) | 100 MHz | 45.4545 MHz | 25 MHz | 21.7391 MHz | 10 MHz | 4.65116 MHz | 2.15517 MHz | 1 MHz | 0.465116 MHz | 0.215517 MHz | 0.1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PRESENT S-box (routed, hp12t) | its wiring |  |  | 0.00012 |  |  |  |  |  |  |  |  |
| hp12t__adand2_1 | 5 | 6.8e-05 | 3.8e-05 |  | 2.1e-05 | 1.1e-05 | 5.5e-06 | 2.7e-06 | 1.3e-06 | 6e-07 | 2.4e-07 | 1.2e-07 |
| hp12t__adand2_1 | 10 | 8.9e-05 | 5.1e-05 |  | 2.9e-05 | 1.6e-05 | 8.2e-06 | 4e-06 | 1.8e-06 | 8.9e-07 | 4.2e-07 | 1.7e-07 |
| hp12t__adbuf_1 | 5 | 6.8e-05 | 3.9e-05 |  | 2.2e-05 | 1.2e-05 | 5.8e-06 | 2.6e-06 | 1.3e-06 | 5.9e-07 | 2.7e-07 | 1.2e-07 |
| hp12t__adbuf_1 | 10 | 9.1e-05 | 5.4e-05 |  | 3.1e-05 | 1.7e-05 | 8.8e-06 | 4.4e-06 | 1.9e-06 | 9.7e-07 | 4.3e-07 | 1.9e-07 |
| hp12t__adxor2_1 | 5 | 8.2e-05 | 4.7e-05 |  | 2.7e-05 | 1.4e-05 | 7.4e-06 | 3.5e-06 | 1.7e-06 | 7.2e-07 | 3.5e-07 | 1.4e-07 |
| hp12t__adxor2_1 | 10 | 0.00011 | 6.1e-05 |  | 3.6e-05 | 2e-05 | 1e-05 | 5e-06 | 2.5e-06 | 1.1e-06 | 5.1e-07 | 2.3e-07 |
| sky130_fd_sc_hd__nand2_1 | 5 | 0.00035 | 0.00023 |  | 0.00014 | 0.00011 | 5.1e-05 | 2.4e-05 | 1.1e-05 | 5.1e-06 | 2.4e-06 | 1.1e-06 |
| sky130_fd_sc_hd__nand2_1 | 10 | 0.00037 | 0.00031 |  | 0.00022 | 0.00015 | 8.1e-05 | 3.8e-05 | 1.7e-05 | 8.1e-06 | 3.8e-06 | 1.8e-06 |
| sky130_fd_sc_hd__xor2_1 | 5 | 0.00038 | 0.00026 |  | 0.00017 | 0.00014 | 9.8e-05 | 4.6e-05 | 2.1e-05 | 1e-05 | 4.6e-06 | 2.1e-06 |
| sky130_fd_sc_hd__xor2_1 | 10 | 0.00038 | 0.00026 |  | 0.00018 | 0.00015 | 0.00012 | 6.5e-05 | 3e-05 | 1.4e-05 | 6.5e-06 | 3e-06 |

The input entropy H[S] is 1 bit for adbuf (2 codes) and 2 bits for the 2-input cells; '<' means below the whole sigma grid, '>' above it.

## Worst sample at sigma = 1e-6 A (10 fF loads)

| cell | f (MHz) | worst MI (bits) | at (ns into the window) | worst MI at 1e-9 A | at 1e-4 A |
|---|---|---|---|---|---|
| PRESENT S-box (routed, hp12t) | 25 | 3.0536 | 5 | 4.0000 | 1.52e-02 |
| hp12t__adand2_1 | 100 | 0.9761 | 1.98 | 2.0000 | 7.98e-03 |
| hp12t__adand2_1 | 45.4545 | 0.9051 | 3.85 | 2.0000 | 2.63e-03 |
| hp12t__adand2_1 | 21.7391 | 0.8559 | 7.36 | 2.0000 | 8.73e-04 |
| hp12t__adand2_1 | 10 | 0.7651 | 14.5 | 1.9988 | 2.43e-04 |
| hp12t__adand2_1 | 4.65116 | 0.4464 | 29 | 1.9372 | 6.81e-05 |
| hp12t__adand2_1 | 2.15517 | 0.1470 | 59.2 | 1.7587 | 1.64e-05 |
| hp12t__adand2_1 | 1 | 0.0326 | 123 | 1.6047 | 3.34e-06 |
| hp12t__adand2_1 | 0.465116 | 0.0079 | 247 | 1.5174 | 7.95e-07 |
| hp12t__adand2_1 | 0.215517 | 0.0018 | 510 | 1.4868 | 1.76e-07 |
| hp12t__adand2_1 | 0.1 | 0.0003 | 1.02e+03 | 1.3528 | 2.94e-08 |
| hp12t__adbuf_1 | 100 | 1.0000 | 1.8 | 1.0000 | 8.33e-03 |
| hp12t__adbuf_1 | 45.4545 | 1.0000 | 3.69 | 1.0000 | 2.88e-03 |
| hp12t__adbuf_1 | 21.7391 | 0.9995 | 7.13 | 1.0000 | 9.85e-04 |
| hp12t__adbuf_1 | 10 | 0.9118 | 14.2 | 1.0000 | 2.88e-04 |
| hp12t__adbuf_1 | 4.65116 | 0.5106 | 29 | 1.0000 | 7.78e-05 |
| hp12t__adbuf_1 | 2.15517 | 0.1693 | 59.2 | 1.0000 | 1.91e-05 |
| hp12t__adbuf_1 | 1 | 0.0358 | 120 | 1.0000 | 3.67e-06 |
| hp12t__adbuf_1 | 0.465116 | 0.0095 | 247 | 1.0000 | 9.57e-07 |
| hp12t__adbuf_1 | 0.215517 | 0.0019 | 510 | 1.0000 | 1.88e-07 |
| hp12t__adbuf_1 | 0.1 | 0.0004 | 1.02e+03 | 1.0000 | 3.67e-08 |
| hp12t__adxor2_1 | 100 | 1.4605 | 2.03 | 2.0000 | 1.11e-02 |
| hp12t__adxor2_1 | 45.4545 | 1.2412 | 3.91 | 2.0000 | 3.79e-03 |
| hp12t__adxor2_1 | 21.7391 | 1.0903 | 7.48 | 2.0000 | 1.31e-03 |
| hp12t__adxor2_1 | 10 | 0.9709 | 14.5 | 2.0000 | 3.85e-04 |
| hp12t__adxor2_1 | 4.65116 | 0.5990 | 29.6 | 2.0000 | 1.01e-04 |
| hp12t__adxor2_1 | 2.15517 | 0.2149 | 60.3 | 2.0000 | 2.51e-05 |
| hp12t__adxor2_1 | 1 | 0.0603 | 123 | 2.0000 | 6.29e-06 |
| hp12t__adxor2_1 | 0.465116 | 0.0120 | 253 | 2.0000 | 1.21e-06 |
| hp12t__adxor2_1 | 0.215517 | 0.0026 | 510 | 1.9860 | 2.64e-07 |
| hp12t__adxor2_1 | 0.1 | 0.0006 | 1.05e+03 | 1.8373 | 5.52e-08 |
| sky130_fd_sc_hd__nand2_1 | 100 | 1.8729 | 0.1 | 2.0000 | 1.10e-01 |
| sky130_fd_sc_hd__nand2_1 | 45.4545 | 1.9039 | 0.055 | 2.0000 | 8.04e-02 |
| sky130_fd_sc_hd__nand2_1 | 21.7391 | 1.8116 | 0 | 2.0000 | 4.50e-02 |
| sky130_fd_sc_hd__nand2_1 | 10 | 1.2254 | 0 | 2.0000 | 2.30e-02 |
| sky130_fd_sc_hd__nand2_1 | 4.65116 | 0.9611 | 0 | 2.0000 | 6.64e-03 |
| sky130_fd_sc_hd__nand2_1 | 2.15517 | 0.5125 | 0 | 2.0000 | 1.45e-03 |
| sky130_fd_sc_hd__nand2_1 | 1 | 0.2854 | 0 | 2.0000 | 3.14e-04 |
| sky130_fd_sc_hd__nand2_1 | 0.465116 | 0.2098 | 0 | 2.0000 | 6.80e-05 |
| sky130_fd_sc_hd__nand2_1 | 0.215517 | 0.1029 | 0 | 1.9992 | 1.46e-05 |
| sky130_fd_sc_hd__nand2_1 | 0.1 | 0.0290 | 0 | 1.9443 | 3.15e-06 |
| sky130_fd_sc_hd__xor2_1 | 100 | 1.9618 | 0.075 | 2.0000 | 1.31e-01 |
| sky130_fd_sc_hd__xor2_1 | 45.4545 | 1.9054 | 0.055 | 2.0000 | 6.36e-02 |
| sky130_fd_sc_hd__xor2_1 | 21.7391 | 1.8530 | 0 | 2.0000 | 3.05e-02 |
| sky130_fd_sc_hd__xor2_1 | 10 | 1.8137 | 0 | 2.0000 | 2.10e-02 |
| sky130_fd_sc_hd__xor2_1 | 4.65116 | 1.5013 | 0 | 2.0000 | 1.46e-02 |
| sky130_fd_sc_hd__xor2_1 | 2.15517 | 1.2443 | 0 | 2.0000 | 4.22e-03 |
| sky130_fd_sc_hd__xor2_1 | 1 | 1.0605 | 0 | 2.0000 | 9.10e-04 |
| sky130_fd_sc_hd__xor2_1 | 0.465116 | 0.7153 | 0 | 1.9998 | 1.97e-04 |
| sky130_fd_sc_hd__xor2_1 | 0.215517 | 0.3013 | 0 | 1.9988 | 4.23e-05 |
| sky130_fd_sc_hd__xor2_1 | 0.1 | 0.0834 | 0 | 1.8919 | 9.09e-06 |

![MI vs noise](leakage.png)

The curves (worst-sample MI vs sigma, 10 fF) are in `leakage.png`: one panel a cell, one line a frequency.

