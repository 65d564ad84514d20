# 2N-2N2P phase proof, corner ff (PC amplitude 1.95 V, -40 C, T = 40 ns)

Made by `bench/phase.sh ff` (run by `make check`) on extracted netlists with parasitics;
ngspice session 411 s. Loads: 0..10 fF per rail drawn once from a seed (tests/cases/phase_loads.tsv);
the figures of every cycle in build/bench/phase_ff/*.tsv. Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max
of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |
|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.950 (100.0%) | 0.014 | 0.734 | 0.671 | 0.371 | - | 0: 2.80 1: 7.72 |
| hp12t__adbuf_lvt_1 | 1.950 (100.0%) | 0.014 | 0.424 | 0.113 | 0.102 | - | 0: 1.98 1: 5.05 |
| hp12t__adbuf_2 | 1.950 (100.0%) | 0.008 | 0.719 | 0.592 | 0.326 | - | 0: 5.50 1: 4.11 |
| hp12t__adbuf_4 | 1.950 (100.0%) | 0.004 | 0.711 | 0.537 | 0.272 | - | 0: 9.84 1: 9.68 |
| hp12t__adand2_1 | 1.950 (100.0%) | 0.015 | 0.744 | 0.711 | 0.415 | - | 0: 2.66 1: 3.90 2: 3.03 3: 14.11 |
| hp12t__adand2_lvt_1 | 1.950 (100.0%) | 0.015 | 0.499 | 0.079 | 0.070 | - | 0: 1.30 1: 2.29 2: 1.53 3: 4.36 |
| hp12t__ador2_1 | 1.950 (100.0%) | 0.015 | 0.743 | 0.553 | 0.265 | - | 0: 6.38 1: 2.18 2: 2.75 3: 2.17 |
| hp12t__adxor2_1 | 1.949 (99.9%) | 0.015 | 0.794 | 0.827 | 0.458 | - | 0: 6.72 1: 10.14 2: 8.99 3: 7.58 |
| hp12t__adbuf_sec_1 | 1.950 (100.0%) | 0.014 | 0.000 | 1.026 | 0.519 | - | 0: 11.42 1: 12.89 |
| hp12t__adand2_sec_1 | 1.950 (100.0%) | 0.015 | 0.000 | 1.061 | 0.506 | - | 0: 16.14 1: 16.29 2: 16.26 3: 12.23 |
| hp12t__ador2_sec_1 | 1.950 (100.0%) | 0.015 | 0.000 | 1.021 | 0.486 | - | 0: 8.90 1: 16.42 2: 16.69 3: 16.30 |
| hp12t__adbuf_lvt_sec_1 | 1.950 (100.0%) | 0.014 | 0.000 | 0.112 | 0.102 | - | 0: 5.39 1: 2.81 |
| hp12t__adand2_lvt_sec_1 | 1.950 (100.0%) | 0.015 | 0.000 | 0.248 | 0.169 | - | 0: 11.43 1: 11.60 2: 11.56 3: 13.08 |
| hp12t__adbuf_sec_2 | 1.950 (100.0%) | 0.008 | 0.000 | 0.710 | 0.337 | - | 0: 6.59 1: 8.41 |
| hp12t__s2d_1 | 1.950 (100.0%) | 0.008 | 0.732 | 0.749 | 0.433 | - | 0: 6.70 1: 6.91 |
| hp12t__adand3_1 | 1.950 (100.0%) | 0.015 | 0.756 | 0.690 | 0.440 | - | 0: 2.77 1: 3.70 2: 2.92 3: 4.34 4: 2.90 5: 3.73 6: 2.91 7: 13.45 |
| hp12t__ador3_1 | 1.950 (100.0%) | 0.015 | 0.758 | 0.597 | 0.332 | - | 0: 10.71 1: 2.19 2: 2.84 3: 2.16 4: 3.32 5: 2.18 6: 2.80 7: 2.17 |
| hp12t__ada21o_1 | 1.950 (100.0%) | 0.015 | 0.774 | 0.749 | 0.408 | - | 0: 5.49 1: 6.69 2: 6.01 3: 5.25 4: 6.50 5: 6.20 6: 6.23 7: 5.16 |
| hp12t__ado21a_1 | 1.950 (100.0%) | 0.015 | 0.778 | 0.898 | 0.581 | - | 0: 7.68 1: 9.63 2: 9.51 3: 9.58 4: 8.43 5: 8.89 6: 9.52 7: 8.87 |
| hp12t__ada22o_1 | 1.950 (100.0%) | 0.015 | 0.779 | 0.702 | 0.350 | - | 0: 5.06 1: 6.00 2: 5.28 3: 4.09 4: 6.12 5: 6.94 6: 5.95 7: 4.10 8: 5.31 9: 6.12 10: 5.31 11: 4.09 12: 6.07 13: 5.82 14: 5.85 15: 4.04 |
| hp12t__ado22a_1 | 1.950 (100.0%) | 0.015 | 0.778 | 0.786 | 0.423 | - | 0: 5.68 1: 8.19 2: 8.12 3: 8.18 4: 6.03 5: 6.19 6: 6.85 7: 6.18 8: 6.03 9: 6.76 10: 7.72 11: 6.71 12: 6.02 13: 6.16 14: 6.89 15: 6.14 |
| hp12t__ada211o_1 | 1.950 (100.0%) | 0.015 | 0.779 | 0.858 | 0.613 | - | 0: 12.05 1: 13.16 2: 12.66 3: 5.75 4: 6.80 5: 6.50 6: 6.53 7: 5.62 8: 7.28 9: 6.95 10: 6.98 11: 5.66 12: 6.73 13: 6.47 14: 6.49 15: 5.60 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.136 ns, A_N to X reset 0.348 ns) | | | | | | | |
