# hp12t__s2d_1

Entry cell: static A -> dual rail X = A, X_N = !A on the power clock PC (evaluate on PC's rise, hold, reset on its fall). It is transparent while PC is high: A may change only in PC's wait (the Verilog model flags a change while PC is high; the Liberty's setup/hold still time A as for an edge-triggered stage, README "Known limit").

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| inputs | A, PC |
| outputs | X, X_N |
| supplies | VGND, VPWR (the static input inverter nA = !A, and the wells), VPB, VNB; X and X_N swing on PC |
| transistors | 5N+3P (cells/hp12t__s2d_1.cdl) |
| width × height | 6.900 × 4.080 µm (15 sites), area 28.15 µm² (views/lef/hp12t__s2d_1.lef) |
| layout, model, schematic | cells/hp12t__s2d_1.tcl, views/hp12t.v, cells/hp12t__s2d_1.cdl |

![layout of hp12t__s2d_1](hp12t__s2d_1.png)

## Timing and input capacitance (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | PC fall→X_N reset (ns) | setup / hold of A (ns) | C(A) (fF) | C(PC) (fF) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.776 | 0.7656 | 0.2402 | 0.4438 | -2.5 / 7.5 | 1.89 | 11.96 |
| ss_100C_1v60 | 0.9341 | 0.9139 | 0.2276 | 0.5244 | -2.5 / 7.5 | 1.993 | 12.45 |
| ff_n40C_1v95 | 0.6458 | 0.6384 | 0.2605 | 0.3828 | -2.5 / 7.5 | 1.702 | 11.48 |

Setup and hold of A are at PC's rise, as for an edge-triggered stage; the rule that holds is A stable while PC is high (above). C(PC) is the charge PC delivers in its ramp over its amplitude (the Liberty's definition).

## VPWR energy per output flip (bench/flip_energy.sh, tt, extracted netlist with parasitics)

Energy drawn from VPWR over the period of the flip, mean over the flips of that kind (rise: A, and so X at the next evaluation, goes to 1; fall: to 0; hold: no flip, per period), with A switched in PC's wait and 5 fF on each of X and X_N. X and X_N are charged from PC, not from VPWR: VPWR feeds only the static inverter nA = !A and the wells, so a falling A charges nA; negative: charge handed back to VPWR. Set-up: reports/flip_energy.md.

| T (ns) | PC frequency (MHz) | rise (fJ) | fall (fJ) | hold (fJ per period) |
|---|---|---|---|---|
| 10 | 100 | -1.3 | 12.5 | 0.0 |
| 20 | 50 | -1.3 | 12.5 | 0.0 |
| 40 | 25 | -1.3 | 12.5 | 0.0 |
| 1000 | 1 | -0.8 | 12.4 | 0.2 |
| 10000 | 0.1 | 1.5 | 13.4 | 1.9 |
