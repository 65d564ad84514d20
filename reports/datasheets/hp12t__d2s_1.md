# hp12t__d2s_1

Exit cell: dual rail A/A_N (a 2N-2N2P gate's X/X_N) -> static X = A on VPWR, held in all four phases. A NOR latch, QN = NOR(A, Q), Q = NOR(A_N, QN), X = !QN: the input that pulls a node down cuts that node's pull-up (weak long input pfets at VPWR), so no path joins VPWR to VGND in any state (tests/contention.tcl in make check, on the CDL and the extraction).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| inputs | A, A_N |
| outputs | X |
| supplies | VGND, VPWR (the latch, the output inverter and the wells), VPB, VNB |
| transistors | 5N+5P (cells/hp12t__d2s_1.cdl) |
| width × height | 6.900 × 4.080 µm (15 sites), area 28.15 µm² (views/lef/hp12t__d2s_1.lef) |
| layout, model, schematic | cells/hp12t__d2s_1.tcl, views/hp12t.v, cells/hp12t__d2s_1.cdl |

![layout of hp12t__d2s_1](hp12t__d2s_1.png)

## Timing and input capacitance (Liberty, input transition 0.2 ns, 5 fF on X)

| corner | C(A) (fF) | C(A_N) (fF) | A→X rise (ns) | A_N→X fall (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 3.054 | 3.059 | 0.2034 | 0.7746 |
| ss_100C_1v60 | 2.993 | 2.989 | 0.2935 | 1.248 |
| ff_n40C_1v95 | 3.104 | 3.071 | 0.1477 | 0.5397 |

## VPWR energy per output flip (bench/flip_energy.sh, tt, extracted netlist with parasitics)

Energy drawn from VPWR over the period of the flip, mean over the flips of that kind (rise: X goes to 1; fall: to 0; hold: no flip, per period), with A/A_N from a real hp12t__adbuf_1 on PC and 5 fF on X. A rising flip includes the 16.2 fJ that charge that load. A/A_N follow PC's ramps, which are slowest at the longest periods. `make check` gates each flip <= 50 fJ at T = 1000 ns (1 MHz) and 40 ns (25 MHz). Set-up: reports/flip_energy.md.

| T (ns) | PC frequency (MHz) | rise (fJ) | fall (fJ) | hold (fJ per period) |
|---|---|---|---|---|
| 10 | 100 | 35.2 | 21.2 | 4.1 |
| 20 | 50 | 34.9 | 20.9 | 3.9 |
| 40 | 25 | 34.7 | 20.7 | 3.7 |
| 1000 | 1 | 43.3 | 26.1 | 2.8 |
| 10000 | 0.1 | 133.4 | 83.4 | 2.5 |
