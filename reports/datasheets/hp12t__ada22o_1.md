# hp12t__ada22o_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = (A1 & A2) \| (B1 & B2); X_N = (A1_N \| A2_N) & (B1_N \| B2_N) |
| inputs | A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 13.800 × 4.080 µm (30 sites), area 56.30 µm² (views/lef/hp12t__ada22o_1.lef) |
| layout, model, schematic | cells/hp12t__ada22o_1.tcl, views/hp12t.v, cells/hp12t__ada22o_1.cdl |

![layout of hp12t__ada22o_1](hp12t__ada22o_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8005 | 0.7966 | 0.4618 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0; B2 -2.5 / 0 |
| ss_100C_1v60 | 0.9599 | 0.9549 | 0.5198 | A1 -2.5 / 1.25; A2 -2.5 / 1.25; B1 -2.5 / 1.25; B2 -2.5 / 1.25 |
| ff_n40C_1v95 | 0.6694 | 0.6666 | 0.4033 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0; B2 -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.1446 | 2.1370 | 0.4% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.9888 | 0.9035 | 8.6% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.1868 | 1.0936 | 7.8% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A1, A2, B1, B2 (left to right).

| load, f | 0000 | 1000 | 0100 | 1100 | 0010 | 1010 | 0110 | 1110 | 0001 | 1001 | 0101 | 1101 | 0011 | 1011 | 0111 | 1111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 3.1647 | 4.0601 | 3.1656 | 3.8732 | 4.1200 | 5.0415 | 4.0341 | 3.8871 | 3.1965 | 4.1500 | 3.2046 | 3.8858 | 6.0067 | 5.7344 | 5.7669 | 3.8377 | 0.4731 | 0.2182 | 0.8652 | 0.5434 |
| 5 fF, 25 MHz | 5.0913 | 5.8182 | 5.1026 | 6.3732 | 5.9217 | 6.6701 | 5.7819 | 6.3870 | 5.1213 | 5.9333 | 5.1488 | 6.3799 | 8.1717 | 8.1077 | 8.1227 | 6.2816 | 0.3770 | 0.1624 | 0.8681 | 0.6170 |
| 10 fF, 1 MHz | 5.0990 | 5.9288 | 5.0945 | 6.1508 | 6.0038 | 6.8406 | 5.8848 | 6.1611 | 5.1252 | 6.0155 | 5.1356 | 6.1606 | 8.1665 | 7.9514 | 7.9825 | 6.1251 | 0.3762 | 0.1576 | 0.8360 | 0.5654 |
| 10 fF, 25 MHz | 8.4648 | 9.1456 | 8.4916 | 10.3848 | 9.2722 | 9.9268 | 9.1071 | 10.3889 | 8.5040 | 9.2743 | 8.5436 | 10.3864 | 12.0626 | 12.1282 | 12.1430 | 10.2587 | 0.3029 | 0.1270 | 0.8389 | 0.6252 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ada22o_1 (per PC cycle) | 5 fF, 1 MHz | 4.196 | 1.090 | 8.087 | 0.8652 | 0.5434 | | | |
| hp12t__ada22o_1 (per PC cycle) | 5 fF, 25 MHz | 6.276 | 1.600 | 12.132 | 0.8681 | 0.6170 | | | |
| hp12t__ada22o_1 (per PC cycle) | 10 fF, 1 MHz | 6.239 | 1.887 | 11.505 | 0.8360 | 0.5654 | | | |
| hp12t__ada22o_1 (per PC cycle) | 10 fF, 25 MHz | 9.905 | 2.938 | 18.244 | 0.8389 | 0.6252 | | | |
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
