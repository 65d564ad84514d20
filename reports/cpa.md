# An attacker's view: CPA of a 2-bit key addition feeding an AND (issue 11, item 3; reported, not gated)

Made by `bench/cpa.sh` on 2026-12-17 06:36 UTC (repo at 36f93a5); the CPA: `bench/cpa.py`, 100 experiments per case, up to 1000000 traces each, seed 1 (experiment e of a case uses `numpy.random.default_rng([1, build, T_ns, sigma index, e])`; build index plain 0, sec 1, kit 2). ngspice sessions (one core each, JOBS at once): plain 1 MHz 42.4 s, plain 25 MHz 81.2 s, sec 1 MHz 69.1 s, sec 25 MHz 172.1 s, kit 1 MHz 17.3 s, kit 25 MHz 30.9 s. Run time: simulation and extraction 175 s, CPA 152 s.

Circuit: y = (p0^k0) & (p1^k1), tt, 25 C, at 1 MHz and 25 MHz (T = 1000 and 40 ns), 5 fF on every gate output (each rail of the 2N-2N2P gates):

- **plain**: hp12t 2N-2N2P (adand2_1, ador2_1, adbuf_1)
- **sec**: hp12t _sec (adand2_sec_1, ador2_sec_1, adbuf_sec_1, DC0..DC3)
- **kit**: sky130_fd_sc_hd (xor2_1 x2, and2_1, inv_1 drivers), 1.8 V DC

2N-2N2P builds: x_i = OR(AND(p_i, !k_i), AND(!p_i, k_i)) with the ANDs on PC1, the OR on PC2 (its _N inputs are the ANDs' X_N), y = AND(x0, x1) on PC3; p and k from real adbuf drivers on PC0 (3 fF a rail) fed by ideal dual-rail sources on PC3 (as `bench/energy.sh`); `_sec` gates on PC_k take DC_k (`dcpulse`, `bench/model.sh`). Trace = the summed current of the PC0..PC3 (and DC0..DC3) and VPWR (the wells) sources. Kit: two xor2_1 and an and2_1, p and k through kit inv_1 (3 fF wire) from ideal PWL sources, all on one 1.8 V VPWR; trace = the VPWR current. Kit cells Magic-extracted from the kit GDS as `bench/kit_energy.sh` does (measurement only).

Inputs: for each key 0..3 in turn, the 4 plaintexts in de Bruijn order B(4,2) plus the first again, so each key has all 16 ordered (previous, current) plaintext pairs (the first input of a key block is warm-up). One window of T per input from its drivers' ramp-up (hp12t: PC0 of the period after the input reaches the sources, so the window holds the ramp-ups of this input's four stages and the ramp-downs of the previous input's last two; kit: the input change), 100 samples a window, each the mean current over its 1/100 (charge in the bin over its width). Noise: Gaussian, sigma in A per sample, added to every sample of every drawn trace.

Models (intermediates x = p ^ k, y = x0 & x1, all known from the plaintext and a key guess): **HW** = HW(x0, x1) + y; **HD** = HW(x ^ x_prev) + (y ^ y_prev), the bits that change from the previous input, which the attacker knows. Score of a guess = max over the samples of |Pearson rho|. Running sums drawn exactly in distribution (pair counts multinomial, noise sums Gaussian, noise squares chi-square; see `bench/cpa.py`) at checkpoints: every n up to 200, then steps of 2%. Traces to success = the first checkpoint from which the right key (its class) ranks strictly first at every later checkpoint up to 1000000; table: median over the 100 experiments (each key attacked in a quarter of them), in brackets how many reached; ">1000000" when fewer than half did.

## Logic

    PASS cpa logic plain 1 MHz: 68 inputs, x0, x1, y (and the four ANDs) against (p^k), (p0^k0)&(p1^k1)
    PASS cpa logic plain 25 MHz: 68 inputs, x0, x1, y (and the four ANDs) against (p^k), (p0^k0)&(p1^k1)
    PASS cpa logic sec 1 MHz: 68 inputs, x0, x1, y (and the four ANDs) against (p^k), (p0^k0)&(p1^k1)
    PASS cpa logic sec 25 MHz: 68 inputs, x0, x1, y (and the four ANDs) against (p^k), (p0^k0)&(p1^k1)
    PASS cpa logic kit 1 MHz: 68 inputs, x0, x1, y against (p^k), (p0^k0)&(p1^k1)
    PASS cpa logic kit 25 MHz: 68 inputs, x0, x1, y against (p^k), (p0^k0)&(p1^k1)

## Key classes

- HW: classes {0} {1} {2} {3}; |rho| between the guesses' predictions over the 16 pairs: k0-k1 0.053; k0-k2 0.053; k0-k3 0.895; k1-k2 0.895; k1-k3 0.053; k2-k3 0.053
- HD: classes {0} {1} {2} {3}; |rho| between the guesses' predictions over the 16 pairs: k0-k1 0.746; k0-k2 0.746; k0-k3 0.746; k1-k2 0.746; k1-k3 0.746; k2-k3 0.746

A class of more than one key cannot be split by the model (|rho| = 1); a pair with |rho| near 1 (k and k^3 under HW) is split only by the small difference, which needs many traces.

## Median traces to rank the right key first, model HW

| build | f (MHz) | sigma 0 A | sigma 1e-07 A | sigma 1e-06 A | sigma 1e-05 A | sigma 0.0001 A | sigma 0.001 A |
|---|---|---|---|---|---|---|---|
| plain | 1 | >1000000 (0) | 94.5 (100) | 4569 (100) | 401325 (99) | >1000000 (26) | >1000000 (20) |
| plain | 25 | >1000000 (0) | >1000000 (19) | 47.5 (100) | 739.5 (100) | 66891.5 (100) | >1000000 (35) |
| sec | 1 | >1000000 (50) | >1000000 (29) | >1000000 (26) | >1000000 (38) | >1000000 (25) | >1000000 (30) |
| sec | 25 | 9 (100) | 111318 (59) | 997939 (51) | 931160 (58) | >1000000 (39) | >1000000 (29) |
| kit | 1 | >1000000 (50) | 99 (100) | 115 (100) | 2785 (100) | 301172 (94) | >1000000 (32) |
| kit | 25 | 20.5 (100) | 24 (100) | 24.5 (100) | 30 (100) | 761.5 (100) | 71675 (100) |

## Median traces to rank the right key first, model HD

| build | f (MHz) | sigma 0 A | sigma 1e-07 A | sigma 1e-06 A | sigma 1e-05 A | sigma 0.0001 A | sigma 0.001 A |
|---|---|---|---|---|---|---|---|
| plain | 1 | 7 (100) | 9795 (75) | 988155 (54) | >1000000 (36) | >1000000 (25) | >1000000 (23) |
| plain | 25 | 8 (100) | 15.5 (100) | 27 (100) | 149103 (95) | >1000000 (37) | >1000000 (35) |
| sec | 1 | >1000000 (25) | >1000000 (25) | >1000000 (25) | >1000000 (26) | >1000000 (20) | >1000000 (25) |
| sec | 25 | >1000000 (50) | >1000000 (50) | >1000000 (25) | >1000000 (34) | >1000000 (32) | >1000000 (34) |
| kit | 1 | 15.5 (75) | 20.5 (100) | 24.5 (100) | 832 (100) | 79910.5 (100) | >1000000 (30) |
| kit | 25 | 61.5 (100) | 61.5 (100) | 63 (100) | 104 (100) | 2869.5 (100) | 275536 (90) |

Why the low-noise columns are not monotone: the score is the best |rho| over all 100 samples of the window, and Pearson's rho is blind to scale. Without noise (or with noise far below a sample's spread) a sample whose data-dependent part is tiny (leakage, solver residue) counts as much as the switching peaks, and with only 16 distinct windows per key a wrong key can fit one of those samples better than the right key fits any; noise drowns those small samples first and leaves the contest to the large ones, which can favour the right key. Compare the signal spread below with sigma. At the largest sigma, a few experiments "reach" by chance (the right key happens to lead at the last checkpoints; about a quarter with 4 keys).

## Noise-free correlation (the asymptote)

max over samples of |rho| between the noise-free windows of the 16 pairs and each guess's prediction, per right key; the right key's column first. With rho_right well above the rest few traces suffice at low noise; rho_right <= the best wrong guess means the largest-|rho| sample favours a wrong key without noise. Signal spread = the largest, over the samples, standard deviation of the noise-free sample over the 16 pairs: the data-dependent current an attacker has to find under the noise sigma.

| build | f (MHz) | model | right key | rho right | rho other guesses | signal spread (A) |
|---|---|---|---|---|---|---|
| plain | 1 | HW | 0 | 0.945 | k1 0.679 k2 0.570 k3 0.970 | 1.68e-07 |
| plain | 1 | HW | 1 | 0.867 | k0 0.898 k2 0.939 k3 0.871 | 1.68e-07 |
| plain | 1 | HW | 2 | 0.847 | k0 0.948 k1 0.869 k3 0.868 | 1.68e-07 |
| plain | 1 | HW | 3 | 0.895 | k0 0.933 k1 0.757 k2 0.828 | 1.68e-07 |
| plain | 1 | HD | 0 | 0.989 | k1 0.890 k2 0.906 k3 0.910 | 1.68e-07 |
| plain | 1 | HD | 1 | 0.984 | k0 0.894 k2 0.890 k3 0.890 | 1.68e-07 |
| plain | 1 | HD | 2 | 0.968 | k0 0.902 k1 0.889 k3 0.888 | 1.68e-07 |
| plain | 1 | HD | 3 | 0.965 | k0 0.893 k1 0.894 k2 0.893 | 1.68e-07 |
| plain | 25 | HW | 0 | 0.945 | k1 0.311 k2 0.461 k3 0.971 | 4.74e-06 |
| plain | 25 | HW | 1 | 0.876 | k0 0.452 k2 0.935 k3 0.491 | 4.81e-06 |
| plain | 25 | HW | 2 | 0.870 | k0 0.716 k1 0.886 k3 0.557 | 4.81e-06 |
| plain | 25 | HW | 3 | 0.874 | k0 0.945 k1 0.597 k2 0.397 | 4.89e-06 |
| plain | 25 | HD | 0 | 0.985 | k1 0.893 k2 0.912 k3 0.914 | 4.74e-06 |
| plain | 25 | HD | 1 | 0.971 | k0 0.896 k2 0.894 k3 0.889 | 4.81e-06 |
| plain | 25 | HD | 2 | 0.952 | k0 0.912 k1 0.895 k3 0.890 | 4.81e-06 |
| plain | 25 | HD | 3 | 0.950 | k0 0.897 k1 0.892 k2 0.893 | 4.89e-06 |
| sec | 1 | HW | 0 | 0.999 | k1 0.916 k2 0.928 k3 0.973 | 1.25e-07 |
| sec | 1 | HW | 1 | 0.981 | k0 0.960 k2 0.972 k3 0.989 | 1.21e-07 |
| sec | 1 | HW | 2 | 0.988 | k0 0.960 k1 0.973 k3 0.990 | 1.25e-07 |
| sec | 1 | HW | 3 | 0.997 | k0 0.973 k1 0.730 k2 0.690 | 1.31e-07 |
| sec | 1 | HD | 0 | 0.511 | k1 0.327 k2 0.334 k3 0.457 | 1.25e-07 |
| sec | 1 | HD | 1 | 0.247 | k0 0.418 k2 0.361 k3 0.225 | 1.21e-07 |
| sec | 1 | HD | 2 | 0.224 | k0 0.488 k1 0.340 k3 0.194 | 1.25e-07 |
| sec | 1 | HD | 3 | 0.389 | k0 0.535 k1 0.468 k2 0.468 | 1.31e-07 |
| sec | 25 | HW | 0 | 0.983 | k1 0.893 k2 0.919 k3 0.978 | 1e-06 |
| sec | 25 | HW | 1 | 0.983 | k0 0.943 k2 0.961 k3 0.953 | 7.09e-07 |
| sec | 25 | HW | 2 | 0.991 | k0 0.888 k1 0.954 k3 0.888 | 7.11e-07 |
| sec | 25 | HW | 3 | 0.979 | k0 0.973 k1 0.854 k2 0.762 | 7.09e-07 |
| sec | 25 | HD | 0 | 0.503 | k1 0.355 k2 0.422 k3 0.326 | 1e-06 |
| sec | 25 | HD | 1 | 0.281 | k0 0.420 k2 0.398 k3 0.248 | 7.09e-07 |
| sec | 25 | HD | 2 | 0.280 | k0 0.480 k1 0.405 k3 0.190 | 7.11e-07 |
| sec | 25 | HD | 3 | 0.846 | k0 0.833 k1 0.697 k2 0.688 | 7.09e-07 |
| kit | 1 | HW | 0 | 0.542 | k1 0.271 k2 0.372 k3 0.438 | 2.15e-06 |
| kit | 1 | HW | 1 | 0.374 | k0 0.469 k2 0.317 k3 0.464 | 1.91e-06 |
| kit | 1 | HW | 2 | 0.375 | k0 0.502 k1 0.315 k3 0.530 | 1.9e-06 |
| kit | 1 | HW | 3 | 0.533 | k0 0.509 k1 0.132 k2 0.131 | 1.62e-06 |
| kit | 1 | HD | 0 | 0.826 | k1 0.766 k2 0.766 k3 0.891 | 2.15e-06 |
| kit | 1 | HD | 1 | 0.877 | k0 0.741 k2 0.739 k3 0.743 | 1.91e-06 |
| kit | 1 | HD | 2 | 0.881 | k0 0.744 k1 0.741 k3 0.742 | 1.9e-06 |
| kit | 1 | HD | 3 | 0.967 | k0 0.843 k1 0.809 k2 0.805 | 1.62e-06 |
| kit | 25 | HW | 0 | 0.754 | k1 0.223 k2 0.269 k3 0.687 | 3.83e-05 |
| kit | 25 | HW | 1 | 0.754 | k0 0.660 k2 0.610 k3 0.636 | 3.51e-05 |
| kit | 25 | HW | 2 | 0.755 | k0 0.638 k1 0.610 k3 0.645 | 3.51e-05 |
| kit | 25 | HW | 3 | 0.763 | k0 0.663 k1 0.123 k2 0.092 | 3.17e-05 |
| kit | 25 | HD | 0 | 0.845 | k1 0.815 k2 0.815 k3 0.822 | 3.83e-05 |
| kit | 25 | HD | 1 | 0.872 | k0 0.838 k2 0.839 k3 0.830 | 3.51e-05 |
| kit | 25 | HD | 2 | 0.875 | k0 0.838 k1 0.841 k3 0.830 | 3.51e-05 |
| kit | 25 | HD | 3 | 0.915 | k0 0.869 k1 0.874 k2 0.862 | 3.17e-05 |

Every case is in `build/reports/cpa.tsv`: build, freq_MHz, model, sigma_A, median_traces (inf: not reached by half), reached, experiments.
