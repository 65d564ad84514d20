# 2N-2N2P phase proof, corner sf (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh sf` (run by `make check`) on extracted netlists with parasitics;
ngspice session 408 s. Loads: 0..10 fF per rail drawn once from a seed (tests/cases/phase_loads.tsv);
the figures of every cycle in build/bench/phase_sf/*.tsv. Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max
of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |
|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.016 | 0.765 | 1.200 | 1.610 | - | 0: 2.88 1: 8.36 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.016 | 0.566 | 0.473 | 0.246 | - | 0: 1.98 1: 6.08 |
| hp12t__adbuf_2 | 1.800 (100.0%) | 0.009 | 0.729 | 1.046 | 1.155 | - | 0: 5.70 1: 4.05 |
| hp12t__adbuf_4 | 1.800 (100.0%) | 0.005 | 0.719 | 0.978 | 0.957 | - | 0: 9.84 1: 9.01 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.018 | 0.777 | 1.207 | 1.780 | - | 0: 2.81 1: 4.08 2: 3.20 3: 15.35 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.018 | 0.628 | 0.317 | 0.171 | - | 0: 1.21 1: 2.27 2: 1.37 3: 4.55 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.018 | 0.747 | 1.086 | 1.170 | - | 0: 8.59 1: 2.13 2: 2.79 3: 2.11 |
| hp12t__adxor2_1 | 1.800 (100.0%) | 0.018 | 0.839 | 1.380 | 1.983 | - | 0: 9.36 1: 10.39 2: 9.60 3: 8.20 |
| hp12t__adbuf_sec_1 | 1.800 (100.0%) | 0.016 | 0.000 | 1.727 | 2.206 | - | 0: 12.41 1: 14.09 |
| hp12t__adand2_sec_1 | 1.800 (100.0%) | 0.018 | 0.000 | 1.759 | 2.206 | - | 0: 16.68 1: 16.93 2: 16.79 3: 12.32 |
| hp12t__ador2_sec_1 | 1.800 (100.0%) | 0.018 | 0.000 | 1.714 | 2.114 | - | 0: 8.93 1: 17.11 2: 17.46 3: 17.02 |
| hp12t__adbuf_lvt_sec_1 | 1.800 (100.0%) | 0.016 | 0.000 | 0.617 | 0.247 | - | 0: 7.69 1: 4.05 |
| hp12t__adand2_lvt_sec_1 | 1.800 (100.0%) | 0.018 | 0.000 | 1.054 | 0.396 | - | 0: 14.37 1: 14.66 2: 14.49 3: 16.43 |
| hp12t__adbuf_sec_2 | 1.800 (100.0%) | 0.009 | 0.000 | 1.276 | 1.200 | - | 0: 6.90 1: 8.84 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.010 | 0.762 | 1.294 | 1.889 | - | 0: 7.22 1: 7.11 |
| hp12t__adand3_1 | 1.800 (100.0%) | 0.019 | 0.778 | 1.136 | 1.897 | - | 0: 2.92 1: 3.77 2: 3.08 3: 4.40 4: 3.06 5: 3.81 6: 3.08 7: 14.46 |
| hp12t__ador3_1 | 1.800 (100.0%) | 0.019 | 0.774 | 1.054 | 1.483 | - | 0: 11.50 1: 2.25 2: 2.85 3: 2.23 4: 3.25 5: 2.24 6: 2.80 7: 2.23 |
| hp12t__ada21o_1 | 1.800 (100.0%) | 0.018 | 0.793 | 1.276 | 1.807 | - | 0: 5.89 1: 7.31 2: 6.45 3: 5.63 4: 6.78 5: 6.54 6: 6.55 7: 5.54 |
| hp12t__ado21a_1 | 1.800 (100.0%) | 0.018 | 0.806 | 1.428 | 2.454 | - | 0: 8.26 1: 10.25 2: 10.11 3: 10.15 4: 9.07 5: 9.58 6: 10.38 7: 9.56 |
| hp12t__ada22o_1 | 1.800 (100.0%) | 0.018 | 0.791 | 1.237 | 1.538 | - | 0: 5.46 1: 6.44 2: 5.69 3: 4.25 4: 6.54 5: 7.31 6: 6.38 7: 4.26 8: 5.71 9: 6.57 10: 5.72 11: 4.25 12: 6.32 13: 6.06 14: 6.09 15: 4.21 |
| hp12t__ado22a_1 | 1.800 (100.0%) | 0.018 | 0.798 | 1.329 | 1.863 | - | 0: 6.08 1: 8.66 2: 8.56 3: 8.64 4: 6.46 5: 6.66 6: 7.37 7: 6.64 8: 6.45 9: 7.30 10: 8.18 11: 7.23 12: 6.45 13: 6.62 14: 7.41 15: 6.60 |
| hp12t__ada211o_1 | 1.800 (100.0%) | 0.019 | 0.809 | 1.325 | 2.590 | - | 0: 13.08 1: 14.63 2: 13.75 3: 6.12 4: 6.96 5: 6.76 6: 6.78 7: 5.98 8: 7.37 9: 7.16 10: 7.18 11: 6.01 12: 6.88 13: 6.72 14: 6.73 15: 5.96 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.195 ns, A_N to X reset 0.563 ns) | | | | | | | |
