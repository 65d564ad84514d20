# 2N-2N2P phase proof, corner ss (PC amplitude 1.6 V, 100 C, T = 40 ns)

Made by `bench/phase.sh ss` (run by `make check`) on extracted netlists with parasitics;
ngspice session 397 s. Loads: 0..10 fF per rail drawn once from a seed (tests/cases/phase_loads.tsv);
the figures of every cycle in build/bench/phase_ss/*.tsv. Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max
of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |
|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.600 (100.0%) | 0.038 | 0.567 | 0.955 | 0.476 | - | 0: 2.18 1: 6.47 |
| hp12t__adbuf_lvt_1 | 1.600 (100.0%) | 0.037 | 0.345 | 0.405 | 0.244 | - | 0: 2.18 1: 5.71 |
| hp12t__adbuf_2 | 1.600 (100.0%) | 0.020 | 0.544 | 0.793 | 0.353 | - | 0: 4.27 1: 2.93 |
| hp12t__adbuf_4 | 1.600 (100.0%) | 0.010 | 0.530 | 0.717 | 0.298 | - | 0: 7.26 1: 6.78 |
| hp12t__adand2_1 | 1.600 (100.0%) | 0.038 | 0.582 | 1.002 | 0.537 | - | 0: 2.27 1: 3.18 2: 2.55 3: 11.74 |
| hp12t__adand2_lvt_1 | 1.600 (100.0%) | 0.038 | 0.406 | 0.264 | 0.171 | - | 0: 1.52 1: 2.26 2: 1.73 3: 4.75 |
| hp12t__ador2_1 | 1.600 (100.0%) | 0.038 | 0.545 | 0.824 | 0.340 | - | 0: 6.67 1: 1.64 2: 2.16 3: 1.61 |
| hp12t__adxor2_1 | 1.599 (99.9%) | 0.038 | 0.646 | 1.198 | 0.595 | - | 0: 6.67 1: 7.53 2: 7.44 3: 6.07 |
| hp12t__adbuf_sec_1 | 1.600 (100.0%) | 0.038 | 0.000 | 1.479 | 0.671 | - | 0: 9.25 1: 10.40 |
| hp12t__adand2_sec_1 | 1.600 (100.0%) | 0.038 | 0.000 | 1.525 | 0.620 | - | 0: 12.60 1: 12.77 2: 12.69 3: 9.42 |
| hp12t__ador2_sec_1 | 1.600 (100.0%) | 0.038 | 0.000 | 1.472 | 0.600 | - | 0: 6.91 1: 12.83 2: 13.15 3: 12.74 |
| hp12t__adbuf_lvt_sec_1 | 1.600 (100.0%) | 0.037 | 0.000 | 0.461 | 0.247 | - | 0: 5.87 1: 3.16 |
| hp12t__adand2_lvt_sec_1 | 1.600 (100.0%) | 0.038 | 0.000 | 0.917 | 0.385 | - | 0: 11.15 1: 11.34 2: 11.25 3: 12.85 |
| hp12t__adbuf_sec_2 | 1.600 (100.0%) | 0.020 | 0.000 | 1.017 | 0.369 | - | 0: 5.26 1: 6.67 |
| hp12t__s2d_1 | 1.600 (100.0%) | 0.019 | 0.571 | 1.061 | 0.576 | - | 0: 5.48 1: 5.01 |
| hp12t__adand3_1 | 1.600 (100.0%) | 0.038 | 0.574 | 0.961 | 0.557 | - | 0: 2.44 1: 3.07 2: 2.56 3: 3.53 4: 2.54 5: 3.12 6: 2.57 7: 10.98 |
| hp12t__ador3_1 | 1.600 (100.0%) | 0.038 | 0.563 | 0.834 | 0.414 | - | 0: 8.98 1: 1.83 2: 2.29 3: 1.80 4: 2.54 5: 1.81 6: 2.23 7: 1.79 |
| hp12t__ada21o_1 | 1.600 (100.0%) | 0.038 | 0.588 | 1.061 | 0.518 | - | 0: 4.45 1: 5.30 2: 4.87 3: 4.40 4: 5.07 5: 5.02 6: 5.04 7: 4.30 |
| hp12t__ado21a_1 | 1.600 (100.0%) | 0.038 | 0.609 | 1.256 | 0.743 | - | 0: 6.52 1: 7.96 2: 7.84 3: 7.70 4: 7.15 5: 7.19 6: 7.66 7: 7.14 |
| hp12t__ada22o_1 | 1.600 (100.0%) | 0.038 | 0.582 | 1.004 | 0.442 | - | 0: 4.27 1: 4.93 2: 4.48 3: 3.19 4: 5.03 5: 5.50 6: 4.88 7: 3.18 8: 4.46 9: 5.03 10: 4.50 11: 3.18 12: 4.51 13: 4.52 14: 4.53 15: 3.12 |
| hp12t__ado22a_1 | 1.600 (100.0%) | 0.038 | 0.589 | 1.116 | 0.533 | - | 0: 4.59 1: 6.50 2: 6.41 3: 6.25 4: 4.89 5: 5.14 6: 5.59 7: 5.09 8: 4.87 9: 5.51 10: 6.11 11: 5.44 12: 4.87 13: 5.10 14: 5.63 15: 5.06 |
| hp12t__ada211o_1 | 1.600 (100.0%) | 0.038 | 0.610 | 1.182 | 0.780 | - | 0: 9.92 1: 10.67 2: 10.45 3: 5.02 4: 5.52 5: 5.45 6: 5.47 7: 4.88 8: 5.76 9: 5.69 10: 5.71 11: 4.90 12: 5.45 13: 5.41 14: 5.42 15: 4.86 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.625 ns, A_N to X reset 1.269 ns) | | | | | | | |
