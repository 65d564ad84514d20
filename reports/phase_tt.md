# 2N-2N2P phase proof, corner tt (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh tt` (run by `make check`) on extracted netlists with parasitics;
ngspice session 104 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_tt/phase.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.022 | 0.677 | 0.894 | 0.505 | 0: 3.52 1: 8.40 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.022 | 0.381 | 0.110 | 0.099 | 0: 1.74 1: 2.47 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.022 | 0.680 | 0.883 | 0.529 | 0: 3.95 1: 5.22 2: 4.43 3: 6.71 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.022 | 0.473 | 0.230 | 0.169 | 0: 2.28 1: 3.36 2: 2.55 3: 6.23 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.022 | 0.668 | 0.794 | 0.417 | 0: 7.64 1: 2.62 2: 3.42 3: 2.61 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.011 | 0.649 | 0.701 | 0.333 | 0: 4.11 1: 4.39 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.391 ns, A_N to X reset 0.545 ns) | | | | | | |
