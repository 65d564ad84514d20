# 2N-2N2P phase proof, corner ss (PC amplitude 1.6 V, 100 C, T = 40 ns)

Made by `bench/phase.sh ss` (run by `make check`) on extracted netlists with parasitics;
ngspice session 105 s. Loads: seeded random 0..10 fF per rail (seed 20261216, values in
build/bench/phase_ss/phase.cir). Swing = lowest high rail at mid-hold over all cycles;
low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end
of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from
PC1 over one period per input code (mean over the cycles of that code).

| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |
|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 1.600 (100.0%) | 0.038 | 0.578 | 1.068 | 0.576 | 0: 3.09 1: 7.59 |
| hp12t__adbuf_lvt_1 | 1.600 (100.0%) | 0.038 | 0.330 | 0.212 | 0.154 | 0: 1.91 1: 2.68 |
| hp12t__adand2_1 | 1.600 (100.0%) | 0.038 | 0.575 | 1.054 | 0.606 | 0: 3.66 1: 4.71 2: 4.08 3: 5.86 |
| hp12t__adand2_lvt_1 | 1.600 (100.0%) | 0.038 | 0.414 | 0.450 | 0.265 | 0: 2.50 1: 3.39 2: 2.78 3: 6.61 |
| hp12t__ador2_1 | 1.600 (100.0%) | 0.038 | 0.566 | 0.951 | 0.480 | 0: 6.95 1: 2.37 2: 3.01 3: 2.35 |
| hp12t__s2d_1 | 1.600 (100.0%) | 0.019 | 0.549 | 0.842 | 0.390 | 0: 3.60 1: 3.30 |
| hp12t__d2s_1 (exit: static X held through all four phases; A to X set 0.606 ns, A_N to X reset 0.863 ns) | | | | | | |
