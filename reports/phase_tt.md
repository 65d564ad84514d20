# 2N-2N2P phase proof, corner tt (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh tt` (run by `make check`) on extracted netlists with parasitics;
ngspice session 911 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_tt/g*.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.022 | 0.678 | 0.896 | 0.507 | 0: 3.53 1: 8.48 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.022 | 0.382 | 0.111 | 0.100 | 0: 1.74 1: 2.52 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.022 | 0.680 | 0.889 | 0.536 | 0: 4.04 1: 5.32 2: 4.53 3: 7.26 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.022 | 0.472 | 0.237 | 0.172 | 0: 2.40 1: 3.48 2: 2.69 3: 6.59 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.022 | 0.669 | 0.820 | 0.438 | 0: 8.08 1: 3.03 2: 3.73 3: 3.01 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.011 | 0.649 | 0.701 | 0.333 | 0: 4.11 1: 4.39 |
| hp12t__adand3_1 | 1.800 (100.0%) | 0.023 | 0.685 | 0.843 | 0.538 | 0: 2.95 1: 3.76 2: 3.09 3: 4.33 4: 3.08 5: 3.80 6: 3.10 7: 13.43 |
| hp12t__ador3_1 | 1.800 (100.0%) | 0.023 | 0.686 | 0.826 | 0.504 | 0: 12.79 1: 2.95 2: 3.55 3: 2.92 4: 3.89 5: 2.94 6: 3.50 7: 2.92 |
| hp12t__ada21o_1 | 1.800 (100.0%) | 0.022 | 0.694 | 0.712 | 0.292 | 0: 2.89 1: 3.79 2: 3.16 3: 3.05 4: 4.15 5: 3.91 6: 3.93 7: 2.99 |
| hp12t__ado21a_1 | 1.800 (100.0%) | 0.022 | 0.707 | 0.970 | 0.545 | 0: 5.87 1: 7.52 2: 7.40 3: 7.39 4: 6.46 5: 6.37 6: 6.96 7: 6.35 |
| hp12t__ada22o_1 | 1.800 (100.0%) | 0.023 | 0.700 | 0.954 | 0.495 | 0: 4.76 1: 5.61 2: 4.98 3: 7.24 4: 5.73 5: 6.39 6: 5.56 7: 7.24 8: 4.99 9: 5.73 10: 5.00 11: 7.23 12: 8.88 13: 8.91 14: 8.93 15: 7.15 |
| hp12t__ado22a_1 | 1.800 (100.0%) | 0.023 | 0.706 | 0.949 | 0.487 | 0: 7.50 1: 9.93 2: 9.84 3: 9.67 4: 7.94 5: 4.62 6: 5.21 7: 4.59 8: 7.93 9: 5.13 10: 5.96 11: 5.08 12: 7.93 13: 4.59 14: 5.26 15: 4.57 |
| hp12t__ada211o_1 | 1.800 (100.0%) | 0.023 | 0.707 | 0.903 | 0.542 | 0: 12.17 1: 13.16 2: 12.80 3: 3.70 4: 4.58 5: 4.34 6: 4.37 7: 3.59 8: 4.96 9: 4.72 10: 4.75 11: 3.61 12: 4.51 13: 4.31 14: 4.33 15: 3.57 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.390 ns, A_N to X reset 0.545 ns) | | | | | | |
