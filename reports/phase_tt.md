# 2N-2N2P phase proof, corner tt (PC amplitude 1.8 V, 25 C, T = 40 ns)

Made by `bench/phase.sh tt` (run by `make check`) on extracted netlists with parasitics;
ngspice session 27 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_tt/phase.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.800 (100.0%) | 0.022 | 0.677 | 0.893 | 0.505 | 0: 41.30 1: 36.42 |
| hp12t__adbuf_lvt_1 | 1.800 (100.0%) | 0.022 | 0.381 | 0.110 | 0.099 | 0: 43.10 1: 42.36 |
| hp12t__adand2_1 | 1.800 (100.0%) | 0.023 | 0.680 | 0.883 | 0.530 | 0: 40.87 1: 39.60 2: 40.39 3: 38.12 |
| hp12t__adand2_lvt_1 | 1.800 (100.0%) | 0.022 | 0.472 | 0.229 | 0.169 | 0: 42.55 1: 41.48 2: 42.28 3: 38.60 |
| hp12t__ador2_1 | 1.800 (100.0%) | 0.023 | 0.668 | 0.793 | 0.419 | 0: 36.98 1: 42.25 2: 41.44 3: 42.26 |
| hp12t__s2d_1 | 1.800 (100.0%) | 0.011 | 0.651 | 0.700 | 0.335 | 0: 40.74 1: 41.08 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.389 ns, A_N to X reset 0.538 ns) | | | | | | |
