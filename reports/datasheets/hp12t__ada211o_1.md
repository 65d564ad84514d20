# hp12t__ada211o_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = (A1 & A2) \| B1 \| C1; X_N = (A1_N \| A2_N) & B1_N & C1_N |
| inputs | A1, A1_N, A2, A2_N, B1, B1_N, C1, C1_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 13.800 × 4.080 µm (30 sites), area 56.30 µm² (views/lef/hp12t__ada211o_1.lef) |
| layout, model, schematic | cells/hp12t__ada211o_1.tcl, views/hp12t.v, cells/hp12t__ada211o_1.cdl |

![layout of hp12t__ada211o_1](hp12t__ada211o_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.7989 | 0.8342 | 0.4749 | A1 -1.25 / 0; A2 -1.25 / 0; B1 -1.25 / 0; C1 -1.25 / 0 |
| ss_100C_1v60 | 0.9529 | 1.015 | 0.5382 | A1 -1.25 / 1.25; A2 -1.25 / 1.25; B1 -1.25 / 1.25; C1 -1.25 / 1.25 |
| ff_n40C_1v95 | 0.6697 | 0.6939 | 0.413 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0; C1 -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.3020 | 2.3032 | 0.1% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.7997 | 1.1040 | 27.6% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 0.9589 | 1.3301 | 27.9% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A1, A2, B1, C1 (left to right).

| load, f | 0000 | 1000 | 0100 | 1100 | 0010 | 1010 | 0110 | 1110 | 0001 | 1001 | 0101 | 1101 | 0011 | 1011 | 0111 | 1111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 5.0977 | 5.8941 | 5.0955 | 2.2828 | 3.7544 | 3.2715 | 3.3111 | 2.1478 | 4.3743 | 3.8752 | 3.9141 | 2.2129 | 3.7007 | 3.2307 | 3.2677 | 2.1280 | 0.6390 | 0.3023 | 0.8626 | 0.5975 |
| 5 fF, 25 MHz | 8.5466 | 9.1224 | 8.5640 | 3.5134 | 4.4936 | 4.1749 | 4.2030 | 3.3196 | 4.9443 | 4.6151 | 4.6405 | 3.3643 | 4.4167 | 4.1242 | 4.1454 | 3.2966 | 0.6386 | 0.3785 | 0.8623 | 0.7565 |
| 10 fF, 1 MHz | 8.0262 | 8.7348 | 8.0310 | 3.5473 | 4.8771 | 4.4594 | 4.4967 | 3.4227 | 5.4425 | 5.0076 | 5.0437 | 3.4850 | 4.8207 | 4.4245 | 4.4575 | 3.4076 | 0.6099 | 0.3210 | 0.8299 | 0.6486 |
| 10 fF, 25 MHz | 13.8201 | 14.2988 | 13.8691 | 5.7328 | 6.5882 | 6.3576 | 6.3844 | 5.5473 | 6.9875 | 6.7482 | 6.7713 | 5.5901 | 6.5008 | 6.3043 | 6.3214 | 5.5225 | 0.6138 | 0.3960 | 0.8305 | 0.7697 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ada211o_1 (per PC cycle) | 5 fF, 1 MHz | 3.597 | 1.146 | 8.345 | 0.8626 | 0.5975 | | | |
| hp12t__ada211o_1 (per PC cycle) | 5 fF, 25 MHz | 4.968 | 1.667 | 12.110 | 0.8623 | 0.7565 | | | |
| hp12t__ada211o_1 (per PC cycle) | 10 fF, 1 MHz | 5.105 | 1.954 | 11.488 | 0.8299 | 0.6486 | | | |
| hp12t__ada211o_1 (per PC cycle) | 10 fF, 25 MHz | 7.709 | 3.046 | 17.968 | 0.8305 | 0.7697 | | | |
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
