# hp12t__ado21a_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = (A1 \| A2) & B1; X_N = (A1_N & A2_N) \| B1_N |
| inputs | A1, A1_N, A2, A2_N, B1, B1_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 11.040 × 4.080 µm (24 sites), area 45.04 µm² (views/lef/hp12t__ado21a_1.lef) |
| layout, model, schematic | cells/hp12t__ado21a_1.tcl, views/hp12t.v, cells/hp12t__ado21a_1.cdl |

![layout of hp12t__ado21a_1](hp12t__ado21a_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8185 | 0.8027 | 0.4681 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0 |
| ss_100C_1v60 | 0.9867 | 0.9601 | 0.5248 | A1 -2.5 / 1.25; A2 -2.5 / 1.25; B1 -2.5 / 1.25 |
| ff_n40C_1v95 | 0.6831 | 0.6725 | 0.4094 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.3424 | 2.3485 | 0.3% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 1.0056 | 0.8898 | 11.5% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.2133 | 1.0678 | 12.0% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A1, A2, B1 (left to right).

| load, f | 000 | 100 | 010 | 110 | 001 | 101 | 011 | 111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 2.9977 | 4.4393 | 4.4104 | 4.7377 | 3.1146 | 4.3024 | 5.1766 | 4.3022 | 0.4209 | 0.1687 | 0.8520 | 0.5389 |
| 5 fF, 25 MHz | 4.7805 | 6.0418 | 5.9633 | 6.1066 | 4.9546 | 7.1394 | 7.8021 | 7.1227 | 0.3873 | 0.1597 | 0.8620 | 0.6341 |
| 10 fF, 1 MHz | 4.7663 | 6.1368 | 6.0875 | 6.3462 | 4.8807 | 6.7329 | 7.5587 | 6.7185 | 0.3694 | 0.1432 | 0.8253 | 0.5739 |
| 10 fF, 25 MHz | 7.8695 | 9.1294 | 9.0269 | 9.0486 | 8.0629 | 11.4720 | 12.1189 | 11.4286 | 0.3506 | 0.1585 | 0.8316 | 0.6457 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ado21a_1 (per PC cycle) | 5 fF, 1 MHz | 4.185 | 1.127 | 7.615 | 0.8520 | 0.5389 | | | |
| hp12t__ado21a_1 (per PC cycle) | 5 fF, 25 MHz | 6.239 | 1.596 | 11.567 | 0.8620 | 0.6341 | | | |
| hp12t__ado21a_1 (per PC cycle) | 10 fF, 1 MHz | 6.153 | 1.926 | 11.026 | 0.8253 | 0.5739 | | | |
| hp12t__ado21a_1 (per PC cycle) | 10 fF, 25 MHz | 9.770 | 2.966 | 17.612 | 0.8316 | 0.6457 | | | |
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
