# hp12t__ada21o_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = (A1 & A2) \| B1; X_N = (A1_N \| A2_N) & B1_N |
| inputs | A1, A1_N, A2, A2_N, B1, B1_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 11.040 × 4.080 µm (24 sites), area 45.04 µm² (views/lef/hp12t__ada21o_1.lef) |
| layout, model, schematic | cells/hp12t__ada21o_1.tcl, views/hp12t.v, cells/hp12t__ada21o_1.cdl |

![layout of hp12t__ada21o_1](hp12t__ada21o_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.7934 | 0.8 | 0.4628 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0 |
| ss_100C_1v60 | 0.9491 | 0.9635 | 0.5239 | A1 -2.5 / 1.25; A2 -2.5 / 1.25; B1 -2.5 / 1.25 |
| ff_n40C_1v95 | 0.6639 | 0.668 | 0.4031 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.0580 | 2.0646 | 0.3% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.8815 | 0.9790 | 10.0% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.0627 | 1.1918 | 10.8% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A1, A2, B1 (left to right).

| load, f | 000 | 100 | 010 | 110 | 001 | 101 | 011 | 111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 3.9623 | 4.8266 | 3.9582 | 3.0216 | 4.5756 | 4.1849 | 4.2196 | 2.9723 | 0.3842 | 0.1571 | 0.8406 | 0.5503 |
| 5 fF, 25 MHz | 6.5052 | 7.1906 | 6.5190 | 4.8500 | 5.9651 | 5.7359 | 5.7538 | 4.7329 | 0.3418 | 0.1329 | 0.8492 | 0.6412 |
| 10 fF, 1 MHz | 6.3750 | 7.1629 | 6.3787 | 4.7877 | 6.2176 | 5.8785 | 5.9103 | 4.7419 | 0.3380 | 0.1295 | 0.8182 | 0.5812 |
| 10 fF, 25 MHz | 10.7731 | 11.3965 | 10.8095 | 7.9513 | 8.9221 | 8.7938 | 8.8092 | 7.8139 | 0.3144 | 0.1376 | 0.8258 | 0.6495 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ada21o_1 (per PC cycle) | 5 fF, 1 MHz | 3.965 | 1.172 | 7.352 | 0.8406 | 0.5503 | | | |
| hp12t__ada21o_1 (per PC cycle) | 5 fF, 25 MHz | 5.907 | 1.671 | 11.086 | 0.8492 | 0.6412 | | | |
| hp12t__ada21o_1 (per PC cycle) | 10 fF, 1 MHz | 5.932 | 1.939 | 10.666 | 0.8182 | 0.5812 | | | |
| hp12t__ada21o_1 (per PC cycle) | 10 fF, 25 MHz | 9.409 | 2.978 | 17.101 | 0.8258 | 0.6495 | | | |
| sky130_fd_sc_hd__a21oi_1 | 5 fF, 1 MHz | 6.6511 | -6.4698 | 32.7382 | 1.1976 | 1.7691 | 16.5421 | 0.9998 | 0.6651 |
| sky130_fd_sc_hd__a21oi_1 | 5 fF, 25 MHz | 6.6002 | -6.6537 | 33.1197 | 1.2009 | 1.7878 | 16.4664 | 1.0000 | 0.6689 |
| sky130_fd_sc_hd__a21oi_1 | 10 fF, 1 MHz | 10.5284 | -6.4697 | 49.3784 | 1.1310 | 1.7614 | 20.4145 | 0.9999 | 0.7968 |
| sky130_fd_sc_hd__a21oi_1 | 10 fF, 25 MHz | 10.4672 | -6.6536 | 49.7342 | 1.1338 | 1.7744 | 20.3343 | 1.0000 | 0.8014 |
| sky130_fd_sc_hd__nand2_1 | 5 fF, 1 MHz | 5.0273 | -3.6769 | 28.8804 | 1.1273 | 2.1129 | 11.5141 | 0.9999 | 0.8278 |
| sky130_fd_sc_hd__nand2_1 | 5 fF, 25 MHz | 4.9752 | -3.6857 | 28.5639 | 1.1290 | 2.1222 | 11.4295 | 1.0000 | 0.8284 |
| sky130_fd_sc_hd__nand2_1 | 10 fF, 1 MHz | 8.1149 | -3.6804 | 45.1563 | 1.0815 | 2.0793 | 14.6011 | 0.9999 | 0.9979 |
| sky130_fd_sc_hd__nand2_1 | 10 fF, 25 MHz | 8.0717 | -3.6857 | 44.9423 | 1.0820 | 2.0847 | 14.5264 | 1.0000 | 0.9998 |
| sky130_fd_sc_hd__o22ai_1 | 5 fF, 1 MHz | 8.4592 | -7.4370 | 41.5960 | 1.1788 | 1.6229 | 21.4746 | 0.9998 | 0.5796 |
| sky130_fd_sc_hd__o22ai_1 | 5 fF, 25 MHz | 8.3515 | -7.3930 | 41.2680 | 1.1791 | 1.6385 | 21.3233 | 1.0000 | 0.5811 |
| sky130_fd_sc_hd__o22ai_1 | 10 fF, 1 MHz | 12.5192 | -7.4385 | 58.0840 | 1.1281 | 1.6474 | 25.5358 | 0.9999 | 0.6824 |
| sky130_fd_sc_hd__o22ai_1 | 10 fF, 25 MHz | 12.4083 | -7.3930 | 57.8170 | 1.1279 | 1.6586 | 25.3819 | 1.0000 | 0.6844 |
