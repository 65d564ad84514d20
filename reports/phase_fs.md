# 2N-2N2P phase proof, corner fs (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh fs` (run by `make check`) on extracted netlists with parasitics;
ngspice session 373 s. Loads: 0..10 fF per rail drawn once from a seed (tests/cases/phase_loads.tsv);
the figures of every cycle in build/bench/phase_fs/*.tsv. Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max
of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |
|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.026 | 0.530 | 0.446 | 0.191 | - | 0: 2.63 1: 6.83 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.026 | 0.167 | 0.136 | 0.121 | - | 0: 6.23 1: 8.93 |
| hp12t__adbuf_2 | 1.800 (100.0%) | 0.014 | 0.553 | 0.355 | 0.148 | - | 0: 4.72 1: 3.29 |
| hp12t__adbuf_4 | 1.800 (100.0%) | 0.007 | 0.535 | 0.300 | 0.125 | - | 0: 8.55 1: 8.25 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.026 | 0.556 | 0.499 | 0.216 | - | 0: 2.45 1: 3.43 2: 2.79 3: 12.23 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.026 | 0.307 | 0.096 | 0.084 | - | 0: 5.33 1: 6.04 2: 5.65 3: 8.80 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.026 | 0.541 | 0.344 | 0.137 | - | 0: 7.94 1: 2.11 2: 2.45 3: 2.06 |
| hp12t__adxor2_1 | 1.799 (99.9%) | 0.026 | 0.615 | 0.651 | 0.246 | - | 0: 7.13 1: 8.31 2: 8.14 3: 6.57 |
| hp12t__adbuf_sec_1 | 1.800 (100.0%) | 0.026 | 0.000 | 0.779 | 0.270 | - | 0: 8.90 1: 9.96 |
| hp12t__adand2_sec_1 | 1.800 (100.0%) | 0.026 | 0.000 | 0.828 | 0.256 | - | 0: 12.87 1: 13.02 2: 12.98 3: 9.93 |
| hp12t__ador2_sec_1 | 1.800 (100.0%) | 0.026 | 0.000 | 0.781 | 0.247 | - | 0: 7.31 1: 13.00 2: 13.26 3: 12.89 |
| hp12t__adbuf_lvt_sec_1 | 1.800 (100.0%) | 0.026 | 0.000 | 0.136 | 0.123 | - | 0: 7.73 1: 5.74 |
| hp12t__adand2_lvt_sec_1 | 1.800 (100.0%) | 0.026 | 0.000 | 0.274 | 0.198 | - | 0: 12.89 1: 13.03 2: 13.02 3: 14.36 |
| hp12t__adbuf_sec_2 | 1.800 (100.0%) | 0.014 | 0.000 | 0.469 | 0.155 | - | 0: 5.31 1: 6.71 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.013 | 0.574 | 0.511 | 0.229 | - | 0: 5.26 1: 5.14 |
| hp12t__adand3_1 | 1.800 (100.0%) | 0.026 | 0.568 | 0.490 | 0.226 | - | 0: 2.57 1: 3.29 2: 2.71 3: 3.81 4: 2.69 5: 3.34 6: 2.73 7: 12.12 |
| hp12t__ador3_1 | 1.800 (100.0%) | 0.026 | 0.562 | 0.381 | 0.168 | - | 0: 10.45 1: 2.05 2: 2.53 3: 2.01 4: 2.83 5: 2.01 6: 2.46 7: 1.99 |
| hp12t__ada21o_1 | 1.800 (100.0%) | 0.026 | 0.580 | 0.531 | 0.210 | - | 0: 4.99 1: 5.64 2: 5.50 3: 4.76 4: 5.40 5: 5.34 6: 5.36 7: 4.61 |
| hp12t__ado21a_1 | 1.800 (100.0%) | 0.026 | 0.598 | 0.701 | 0.300 | - | 0: 6.75 1: 8.31 2: 8.17 3: 8.01 4: 7.46 5: 7.63 6: 7.94 7: 7.57 |
| hp12t__ada22o_1 | 1.800 (100.0%) | 0.026 | 0.583 | 0.478 | 0.180 | - | 0: 4.69 1: 5.24 2: 4.94 3: 3.81 4: 5.37 5: 5.89 6: 5.19 7: 3.80 8: 4.91 9: 5.36 10: 4.96 11: 3.80 12: 4.99 13: 5.01 14: 5.03 15: 3.71 |
| hp12t__ado22a_1 | 1.800 (100.0%) | 0.026 | 0.588 | 0.569 | 0.217 | - | 0: 5.13 1: 7.09 2: 6.99 3: 6.75 4: 5.49 5: 5.56 6: 5.90 7: 5.50 8: 5.46 9: 5.79 10: 6.48 11: 5.71 12: 5.46 13: 5.51 14: 5.95 15: 5.45 |
| hp12t__ada211o_1 | 1.800 (100.0%) | 0.026 | 0.601 | 0.671 | 0.315 | - | 0: 10.47 1: 10.96 2: 11.06 3: 5.16 4: 5.80 5: 5.67 6: 5.70 7: 4.99 8: 6.11 9: 5.97 10: 6.00 11: 5.01 12: 5.70 13: 5.62 14: 5.64 15: 4.95 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.565 ns, A_N to X reset 0.908 ns) | | | | | | | |
