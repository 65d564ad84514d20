# VPWR energy per flip of the entry and exit cells, tt (1.8 V, 25 C)

Made by `bench/flip_energy.sh` (run by `make check`) on the extracted netlists with parasitics;
ngspice session 13 s. Exit: A/A_N from a real hp12t__adbuf_1 on PC0, X loaded by 5 fF. Entry: static A
with 100 ps edges mid-way through PC0's wait, X and X_N loaded by 5 fF. Energy from VPWR alone (the
DC supply of the static parts and the wells) over the period of the flip, mean over the flips of
that kind (rise: the output goes to 1; hold: no flip). An exit cell's rising flip includes the 16.2 fJ that
charge the 5 fF load; the entry cell's X and X_N are charged from PC, and VPWR feeds only its input
inverter. PC ramps are T/4: T = 10..40 ns spans the Liberty's PC ramps. Gate: each
exit-cell flip <= 50 fJ at T = 1000 ns (1 MHz) and 40 ns (25 MHz).

| cell | T (ns) | rise (fJ) | fall (fJ) | hold (fJ per period) |
|---|---|---|---|---|
| hp12t__d2s_1 | 10 | 35.2 | 21.2 | 4.1 |
| hp12t__d2s_1 | 20 | 34.9 | 20.9 | 3.9 |
| hp12t__d2s_1 | 40 | 34.7 | 20.7 | 3.7 |
| hp12t__d2s_1 | 1000 | 43.3 | 26.1 | 2.8 |
| hp12t__d2s_1 | 10000 | 133.4 | 83.4 | 2.5 |
| hp12t__s2d_1 | 10 | -1.3 | 12.5 | 0.0 |
| hp12t__s2d_1 | 20 | -1.3 | 12.5 | 0.0 |
| hp12t__s2d_1 | 40 | -1.3 | 12.5 | 0.0 |
| hp12t__s2d_1 | 1000 | -0.7 | 12.4 | 0.2 |
| hp12t__s2d_1 | 10000 | 1.5 | 13.4 | 1.9 |
