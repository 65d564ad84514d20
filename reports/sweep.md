# PC frequency sweep: energy per cycle from 100 kHz to 100 MHz (tt, 1.8 V, 25 C)

Made by `make reports` (`bench/sweep.sh`, then `bench/sweep_report.py`); sweep: 136 s with JOBS=6, R(pfet) = 4.442906e+03 ohm.

2N-2N2P gates: `bench/energy.sh` on the extracted netlists, real adbuf drivers, every input code and ordered code pair (de Bruijn), equal loads on X and X_N; E = mean energy per PC cycle over the codes, drawn from PC and VPWR (the gate's wells; a `_sec` gate's DC is not counted) (the part not given back). Kit cells: `bench/kit_energy.sh`, Magic-extracted from the kit GDS, kit inv_1 drivers, 1.8 V DC supply, E = mean gate-supply energy per period over every ordered code pair (pairs that repeat a code draw leakage only). The full adder is not in the sweep: the library has no full-adder cell yet (the slot layout makes it wider than the latch-up rule allows; see README).

## Measured energy per cycle (fJ)

| cell | load (fF) | 0.1 MHz | 0.215517 MHz | 0.465116 MHz | 1 MHz | 2.15517 MHz | 4.65116 MHz | 10 MHz | 21.7391 MHz | 45.4545 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hp12t__adand2_1 | 5 | 3.366 | 3.020 | 3.002 | 3.148 | 3.382 | 3.707 | 4.128 | 4.718 | 5.553 | 6.966 |
| hp12t__adand2_1 | 10 | 4.647 | 4.447 | 4.576 | 4.878 | 5.292 | 5.843 | 6.576 | 7.656 | 9.239 | 11.995 |
| hp12t__adand2_sec_1 | 5 | 8.786 | 8.866 | 9.095 | 9.639 | 10.461 | 11.151 | 12.261 | 13.664 | 15.610 | 18.544 |
| hp12t__adand2_sec_1 | 10 | 11.258 | 11.633 | 12.141 | 13.171 | 14.216 | 15.525 | 17.230 | 19.643 | 23.049 | 28.457 |
| hp12t__adbuf_1 | 5 | 3.344 | 3.038 | 3.063 | 3.253 | 3.555 | 3.932 | 4.419 | 5.083 | 5.986 | 7.469 |
| hp12t__adbuf_1 | 10 | 4.825 | 4.695 | 4.910 | 5.303 | 5.816 | 6.495 | 7.339 | 8.554 | 10.289 | 13.242 |
| hp12t__adbuf_sec_1 | 5 | 4.754 | 4.753 | 4.969 | 5.338 | 6.070 | 6.609 | 7.525 | 8.633 | 10.184 | 12.736 |
| hp12t__adbuf_sec_1 | 10 | 7.137 | 7.498 | 7.908 | 8.824 | 9.761 | 10.876 | 12.354 | 14.411 | 17.299 | 22.213 |
| hp12t__adxor2_1 | 5 | 5.556 | 5.248 | 5.276 | 5.472 | 5.766 | 6.163 | 6.700 | 7.467 | 8.562 | 10.477 |
| hp12t__adxor2_1 | 10 | 7.031 | 6.890 | 7.088 | 7.476 | 8.008 | 8.700 | 9.625 | 10.991 | 13.012 | 16.629 |
| sky130_fd_sc_hd__nand2_1 | 5 | 5.067 | 5.036 | 5.026 | 5.017 | 4.995 | 4.981 | 4.996 | 4.968 | 4.972 | 4.955 |
| sky130_fd_sc_hd__nand2_1 | 10 | 8.160 | 8.134 | 8.123 | 8.111 | 8.095 | 8.082 | 8.097 | 8.069 | 8.068 | 8.058 |
| sky130_fd_sc_hd__xor2_1 | 5 | 11.866 | 11.758 | 11.729 | 11.694 | 11.666 | 11.627 | 11.601 | 11.573 | 11.545 | 11.492 |
| sky130_fd_sc_hd__xor2_1 | 10 | 15.951 | 15.845 | 15.815 | 15.780 | 15.752 | 15.713 | 15.688 | 15.658 | 15.633 | 15.579 |

## Fit

R(pfet) = 4443 ohm; C = extracted C(X) + load; A = xi R C^2 V^2; floor F(f) = B + K ln(f / 1 MHz).

| cell | load (fF) | C (fF) | xi | B (fJ) | K (fJ per e-fold) | L (fJ MHz) | A f = F at | L/f = F at | Af / F / L/f at 0.1 MHz (fJ) | at 100 MHz (fJ) | lowest E at (fit) | lowest E measured | worst fit error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hp12t__adand2_1 | 5 | 7.06 | 31 | 3.004 | 0.388 | 0.1266 | - | - | 0.00 / 2.11 / 1.27 | 2.22 / 4.79 / 0.00 | 0.321 MHz | 0.465 MHz (3.002 fJ) | 1.0% |
| hp12t__adand2_1 | 10 | 12.06 | 21.9 | 4.708 | 0.610 | 0.1359 | - | - | 0.00 / 3.30 / 1.36 | 4.58 / 7.52 / 0.00 | 0.219 MHz | 0.216 MHz (4.447 fJ) | 1.3% |
| hp12t__adand2_sec_1 | 5 | 8.18 | 47.7 | 9.500 | 0.999 | 0.1633 | - | - | 0.00 / 7.20 / 1.63 | 4.59 / 14.10 / 0.00 | 0.162 MHz | 0.1 MHz (8.786 fJ) | 1.5% |
| hp12t__adand2_sec_1 | 10 | 13.18 | 35.5 | 12.884 | 1.514 | 0.1913 | - | - | 0.01 / 9.40 / 1.91 | 8.87 / 19.86 / 0.00 | 0.125 MHz | 0.1 MHz (11.258 fJ) | 1.5% |
| hp12t__adbuf_1 | 5 | 6.74 | 34.7 | 3.112 | 0.465 | 0.1316 | - | - | 0.00 / 2.04 / 1.32 | 2.27 / 5.25 / 0.00 | 0.279 MHz | 0.216 MHz (3.038 fJ) | 1.1% |
| hp12t__adbuf_1 | 10 | 11.74 | 24.1 | 5.129 | 0.750 | 0.1438 | - | - | 0.00 / 3.40 / 1.44 | 4.78 / 8.58 / 0.00 | 0.19 MHz | 0.216 MHz (4.695 fJ) | 1.2% |
| hp12t__adbuf_sec_1 | 5 | 7.27 | 51.1 | 5.260 | 0.799 | 0.1361 | - | - | 0.00 / 3.42 / 1.36 | 3.89 / 8.94 / 0.00 | 0.169 MHz | 0.216 MHz (4.753 fJ) | 1.8% |
| hp12t__adbuf_sec_1 | 10 | 12.27 | 36.4 | 8.593 | 1.286 | 0.1543 | - | - | 0.01 / 5.63 / 1.54 | 7.89 / 14.51 / 0.00 | 0.119 MHz | 0.1 MHz (7.137 fJ) | 1.9% |
| hp12t__adxor2_1 | 5 | 8.48 | 29.7 | 5.313 | 0.467 | 0.1332 | - | - | 0.00 / 4.24 / 1.33 | 3.07 / 7.46 / 0.00 | 0.28 MHz | 0.216 MHz (5.248 fJ) | 0.8% |
| hp12t__adxor2_1 | 10 | 13.48 | 22.9 | 7.287 | 0.753 | 0.1499 | - | - | 0.01 / 5.55 / 1.50 | 5.99 / 10.76 / 0.00 | 0.196 MHz | 0.216 MHz (6.890 fJ) | 1.0% |

| kit cell | load (fF) | switching D (fJ) | leakage P (nW) | D = P/f at | worst fit error |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | 5 | 4.984 | 0.00952 | 0.00191 MHz | 0.6% |
| sky130_fd_sc_hd__nand2_1 | 10 | 8.083 | 0.008819 | 0.00109 MHz | 0.3% |
| sky130_fd_sc_hd__xor2_1 | 5 | 11.599 | 0.03006 | 0.00259 MHz | 0.9% |
| sky130_fd_sc_hd__xor2_1 | 10 | 15.685 | 0.02991 | 0.00191 MHz | 0.7% |

A "-" crossover: the term stays below the floor over the whole 100 kHz - 100 MHz range. ![energy vs frequency](sweep.png)

