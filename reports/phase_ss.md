# 2N-2N2P phase proof, corner ss (PC amplitude 1.6 V, 100 C, T = 40 ns)

Made by `bench/phase.sh ss` (run by `make check`) on extracted netlists with parasitics;
ngspice session 909 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_ss/g*.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.600 (100.0%) | 0.038 | 0.578 | 1.070 | 0.579 | 0: 3.10 1: 7.67 |
| hp12t__adbuf_lvt_1 | 1.600 (100.0%) | 0.038 | 0.331 | 0.215 | 0.156 | 0: 1.92 1: 2.73 |
| hp12t__adand2_1 | 1.600 (100.0%) | 0.038 | 0.576 | 1.063 | 0.613 | 0: 3.75 1: 4.82 2: 4.19 3: 6.30 |
| hp12t__adand2_lvt_1 | 1.600 (100.0%) | 0.038 | 0.413 | 0.464 | 0.270 | 0: 2.63 1: 3.53 2: 2.93 3: 6.98 |
| hp12t__ador2_1 | 1.600 (100.0%) | 0.038 | 0.566 | 0.983 | 0.502 | 0: 7.34 1: 2.72 2: 3.29 3: 2.69 |
| hp12t__s2d_1 | 1.600 (100.0%) | 0.019 | 0.549 | 0.842 | 0.390 | 0: 3.60 1: 3.30 |
| hp12t__adand3_1 | 1.600 (100.0%) | 0.038 | 0.579 | 1.007 | 0.613 | 0: 2.76 1: 3.41 2: 2.89 3: 3.87 4: 2.88 5: 3.45 6: 2.91 7: 12.01 |
| hp12t__ador3_1 | 1.600 (100.0%) | 0.038 | 0.580 | 0.986 | 0.574 | 0: 11.64 1: 2.74 2: 3.20 3: 2.70 4: 3.44 5: 2.71 6: 3.14 7: 2.69 |
| hp12t__ada21o_1 | 1.600 (100.0%) | 0.038 | 0.577 | 0.857 | 0.343 | 0: 2.56 1: 3.28 2: 2.81 3: 2.82 4: 3.55 5: 3.45 6: 3.46 7: 2.74 |
| hp12t__ado21a_1 | 1.600 (100.0%) | 0.038 | 0.602 | 1.159 | 0.625 | 0: 5.36 1: 6.72 2: 6.60 3: 6.49 4: 5.90 5: 5.58 6: 6.05 7: 5.55 |
| hp12t__ada22o_1 | 1.600 (100.0%) | 0.038 | 0.592 | 1.142 | 0.568 | 0: 4.28 1: 4.95 2: 4.47 3: 6.48 4: 5.05 5: 5.53 6: 4.90 7: 6.47 8: 4.46 9: 5.05 10: 4.50 11: 6.48 12: 7.71 13: 7.85 14: 7.87 15: 6.37 |
| hp12t__ado22a_1 | 1.600 (100.0%) | 0.038 | 0.600 | 1.137 | 0.558 | 0: 6.76 1: 8.82 2: 8.73 3: 8.47 4: 7.18 5: 4.10 6: 4.56 7: 4.06 8: 7.16 9: 4.48 10: 5.10 11: 4.43 12: 7.17 13: 4.07 14: 4.61 15: 4.04 |
| hp12t__ada211o_1 | 1.600 (100.0%) | 0.038 | 0.600 | 1.075 | 0.622 | 0: 10.96 1: 11.72 2: 11.56 3: 3.42 4: 3.99 5: 3.88 6: 3.90 7: 3.31 8: 4.24 9: 4.14 10: 4.16 11: 3.32 12: 3.92 13: 3.84 14: 3.86 15: 3.28 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.605 ns, A_N to X reset 0.862 ns) | | | | | | |
