# 2N-2N2P phase proof, corner fs (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh fs` (run by `make check`) on extracted netlists with parasitics;
ngspice session 103 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_fs/phase.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.026 | 0.550 | 0.533 | 0.230 | 0: 3.45 1: 7.87 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.026 | 0.158 | 0.083 | 0.075 | 0: 6.14 1: 6.67 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.026 | 0.564 | 0.541 | 0.244 | 0: 3.81 1: 4.95 2: 4.28 3: 6.49 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.026 | 0.290 | 0.150 | 0.131 | 0: 5.99 1: 6.92 2: 6.29 3: 9.77 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.026 | 0.551 | 0.449 | 0.194 | 0: 7.48 1: 2.57 2: 3.23 3: 2.54 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.013 | 0.556 | 0.336 | 0.155 | 0: 3.45 1: 3.82 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.734 ns, A_N to X reset 0.929 ns) | | | | | | |
