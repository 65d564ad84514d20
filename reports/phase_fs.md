# 2N-2N2P phase proof, corner fs (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh fs` (run by `make check`) on extracted netlists with parasitics;
ngspice session 906 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_fs/g*.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code; the code is an integer
whose bit i is input i in port order, A or A1 = bit 0).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.026 | 0.551 | 0.535 | 0.231 | 0: 3.46 1: 7.95 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.026 | 0.158 | 0.084 | 0.076 | 0: 6.15 1: 6.71 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.026 | 0.565 | 0.551 | 0.248 | 0: 3.95 1: 5.10 2: 4.46 3: 7.06 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.026 | 0.288 | 0.154 | 0.134 | 0: 6.14 1: 7.09 2: 6.48 3: 10.17 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.026 | 0.553 | 0.476 | 0.203 | 0: 8.06 1: 3.01 2: 3.55 3: 2.96 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.013 | 0.556 | 0.336 | 0.155 | 0: 3.45 1: 3.82 |
| hp12t__adand3_1 | 1.800 (100.0%) | 0.026 | 0.572 | 0.530 | 0.249 | 0: 2.88 1: 3.62 2: 3.03 3: 4.14 4: 3.01 5: 3.68 6: 3.06 7: 13.04 |
| hp12t__ador3_1 | 1.800 (100.0%) | 0.026 | 0.570 | 0.506 | 0.232 | 0: 12.78 1: 2.89 2: 3.42 3: 2.84 4: 3.70 5: 2.86 6: 3.34 7: 2.83 |
| hp12t__ada21o_1 | 1.800 (100.0%) | 0.026 | 0.573 | 0.367 | 0.139 | 0: 3.34 1: 3.65 2: 3.71 3: 3.35 4: 3.94 5: 3.81 6: 3.83 7: 3.21 |
| hp12t__ado21a_1 | 1.800 (100.0%) | 0.026 | 0.592 | 0.616 | 0.253 | 0: 5.66 1: 7.10 2: 6.97 3: 6.83 4: 6.27 5: 6.14 6: 6.38 7: 6.10 |
| hp12t__ada22o_1 | 1.800 (100.0%) | 0.026 | 0.584 | 0.592 | 0.231 | 0: 4.62 1: 5.23 2: 4.86 3: 6.92 4: 5.35 5: 5.90 6: 5.18 7: 6.90 8: 4.83 9: 5.35 10: 4.88 11: 6.91 12: 8.11 13: 8.31 14: 8.33 15: 6.77 |
| hp12t__ado22a_1 | 1.800 (100.0%) | 0.026 | 0.590 | 0.588 | 0.227 | 0: 7.23 1: 9.40 2: 9.29 3: 8.92 4: 7.72 5: 4.50 6: 4.85 7: 4.46 8: 7.69 9: 4.75 10: 5.49 11: 4.69 12: 7.69 13: 4.47 14: 4.91 15: 4.42 |
| hp12t__ada211o_1 | 1.800 (100.0%) | 0.026 | 0.596 | 0.575 | 0.253 | 0: 11.54 1: 12.02 2: 12.20 3: 3.57 4: 4.29 5: 4.10 6: 4.14 7: 3.43 8: 4.63 9: 4.43 10: 4.46 11: 3.45 12: 4.21 13: 4.06 14: 4.08 15: 3.40 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.732 ns, A_N to X reset 0.926 ns) | | | | | | |
