# 2N-2N2P phase proof, corner tt (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh tt` (run by `make check`) on extracted netlists with parasitics;
ngspice session 464 s. Loads: 0..10 fF per rail drawn once from a seed (tests/cases/phase_loads.tsv);
the figures of every cycle in build/bench/phase_tt/*.tsv. Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max
of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |
|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.021 | 0.670 | 0.797 | 0.418 | 0.0397 | 0: 2.51 1: 7.08 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.021 | 0.406 | 0.210 | 0.157 | 0.0231 | 0: 1.97 1: 5.39 |
| hp12t__adbuf_2 | 1.800 (100.0%) | 0.012 | 0.649 | 0.683 | 0.330 | 0.0341 | 0: 4.94 1: 3.54 |
| hp12t__adbuf_4 | 1.800 (100.0%) | 0.006 | 0.639 | 0.620 | 0.277 | 0.0059 | 0: 8.55 1: 8.28 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.022 | 0.682 | 0.837 | 0.467 | 0.2611 | 0: 2.47 1: 3.60 2: 2.80 3: 13.00 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.022 | 0.492 | 0.132 | 0.109 | 0.1634 | 0: 1.33 1: 2.25 2: 1.54 3: 4.40 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.022 | 0.653 | 0.683 | 0.298 | 0.2404 | 0: 7.21 1: 1.88 2: 2.48 3: 1.86 |
| hp12t__adxor2_1 | 1.799 (99.9%) | 0.022 | 0.743 | 1.004 | 0.493 | 0.0436 | 0: 7.83 1: 8.91 2: 8.26 3: 6.87 |
| hp12t__adbuf_sec_1 | 1.800 (100.0%) | 0.021 | 0.000 | 1.237 | 0.589 | 0.0060 | 0: 10.60 1: 11.95 |
| hp12t__adand2_sec_1 | 1.800 (100.0%) | 0.022 | 0.000 | 1.276 | 0.557 | 0.0082 | 0: 14.62 1: 14.86 2: 14.73 3: 11.02 |
| hp12t__ador2_sec_1 | 1.800 (100.0%) | 0.022 | 0.000 | 1.231 | 0.538 | 0.0234 | 0: 8.03 1: 14.92 2: 15.24 3: 14.82 |
| hp12t__adbuf_lvt_sec_1 | 1.800 (100.0%) | 0.021 | 0.000 | 0.217 | 0.159 | 0.0142 | 0: 5.79 1: 3.05 |
| hp12t__adand2_lvt_sec_1 | 1.800 (100.0%) | 0.022 | 0.000 | 0.516 | 0.252 | 0.0124 | 0: 11.51 1: 11.76 2: 11.62 3: 13.24 |
| hp12t__adbuf_sec_2 | 1.800 (100.0%) | 0.012 | 0.000 | 0.859 | 0.345 | 0.0035 | 0: 6.09 1: 7.75 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.011 | 0.668 | 0.889 | 0.492 | 0.0538 | 0: 6.22 1: 6.08 |
| hp12t__adand3_1 | 1.800 (100.0%) | 0.023 | 0.682 | 0.804 | 0.487 | 0.3652 | 0: 2.60 1: 3.40 2: 2.73 3: 3.97 4: 2.71 5: 3.43 6: 2.73 7: 12.27 |
| hp12t__ador3_1 | 1.800 (100.0%) | 0.023 | 0.678 | 0.697 | 0.360 | 0.3137 | 0: 9.75 1: 1.99 2: 2.57 3: 1.96 4: 2.94 5: 1.98 6: 2.52 7: 1.96 |
| hp12t__ada21o_1 | 1.800 (100.0%) | 0.022 | 0.698 | 0.886 | 0.447 | 0.0890 | 0: 5.01 1: 6.08 2: 5.48 3: 4.83 4: 5.83 5: 5.67 6: 5.69 7: 4.75 |
| hp12t__ado21a_1 | 1.800 (100.0%) | 0.022 | 0.710 | 1.054 | 0.648 | 0.1208 | 0: 7.16 1: 8.90 2: 8.77 3: 8.72 4: 7.84 5: 8.15 6: 8.75 7: 8.12 |
| hp12t__ada22o_1 | 1.800 (100.0%) | 0.022 | 0.695 | 0.836 | 0.381 | 0.0876 | 0: 4.65 1: 5.49 2: 4.86 3: 3.65 4: 5.61 5: 6.26 6: 5.43 7: 3.65 8: 4.87 9: 5.60 10: 4.88 11: 3.64 12: 5.38 13: 5.27 14: 5.29 15: 3.59 |
| hp12t__ado22a_1 | 1.800 (100.0%) | 0.022 | 0.701 | 0.931 | 0.462 | 0.0697 | 0: 5.18 1: 7.46 2: 7.38 3: 7.31 4: 5.50 5: 5.69 6: 6.28 7: 5.66 8: 5.49 9: 6.19 10: 7.00 11: 6.14 12: 5.49 13: 5.66 14: 6.33 15: 5.63 |
| hp12t__ada211o_1 | 1.800 (100.0%) | 0.023 | 0.712 | 0.995 | 0.684 | 0.2717 | 0: 11.15 1: 12.13 2: 11.72 3: 5.40 4: 6.19 5: 6.02 6: 6.05 7: 5.28 8: 6.55 9: 6.37 10: 6.40 11: 5.31 12: 6.13 13: 5.99 14: 6.01 15: 5.26 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.316 ns, A_N to X reset 0.672 ns) | | | | | | | |
