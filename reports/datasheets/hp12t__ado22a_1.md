# hp12t__ado22a_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = (A1 \| A2) & (B1 \| B2); X_N = (A1_N & A2_N) \| (B1_N & B2_N) |
| inputs | A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 13.800 × 4.080 µm (30 sites), area 56.30 µm² (views/lef/hp12t__ado22a_1.lef) |
| layout, model, schematic | cells/hp12t__ado22a_1.tcl, views/hp12t.v, cells/hp12t__ado22a_1.cdl |

![layout of hp12t__ado22a_1](hp12t__ado22a_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8154 | 0.811 | 0.4762 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0; B2 -2.5 / 0 |
| ss_100C_1v60 | 0.9777 | 0.9722 | 0.5354 | A1 -2.5 / 1.25; A2 -2.5 / 1.25; B1 -2.5 / 1.25; B2 -2.5 / 1.25 |
| ff_n40C_1v95 | 0.6824 | 0.679 | 0.4156 | A1 -2.5 / 0; A2 -2.5 / 0; B1 -2.5 / 0; B2 -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.4688 | 2.4761 | 0.3% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.9291 | 1.0010 | 7.2% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.1140 | 1.1955 | 6.8% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A1, A2, B1, B2 (left to right).

| load, f | 0000 | 1000 | 0100 | 1100 | 0010 | 1010 | 0110 | 1110 | 0001 | 1001 | 0101 | 1101 | 0011 | 1011 | 0111 | 1111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 3.8990 | 6.0399 | 6.0222 | 6.2474 | 3.9759 | 3.4865 | 4.3699 | 3.4719 | 3.9774 | 4.3052 | 5.3040 | 4.2607 | 3.9630 | 3.4553 | 4.3630 | 3.4522 | 0.4474 | 0.2110 | 0.8647 | 0.5363 |
| 5 fF, 25 MHz | 6.3831 | 8.5050 | 8.4488 | 8.4468 | 6.5072 | 5.6588 | 6.3296 | 5.6266 | 6.5087 | 6.2450 | 7.1093 | 6.1874 | 6.4867 | 5.6050 | 6.3377 | 5.5896 | 0.3428 | 0.1465 | 0.8725 | 0.6089 |
| 10 fF, 1 MHz | 6.1848 | 8.2659 | 8.2339 | 8.3865 | 6.2564 | 5.4285 | 6.2557 | 5.4053 | 6.2559 | 6.1816 | 7.1318 | 6.1378 | 6.2504 | 5.3968 | 6.2696 | 5.3861 | 0.3578 | 0.1522 | 0.8361 | 0.5599 |
| 10 fF, 25 MHz | 10.3782 | 12.5622 | 12.4861 | 12.3386 | 10.5320 | 9.0956 | 9.7384 | 9.0466 | 10.5271 | 9.6361 | 10.4355 | 9.5639 | 10.5164 | 9.0344 | 9.7540 | 8.9985 | 0.2837 | 0.1143 | 0.8409 | 0.6194 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ado22a_1 (per PC cycle) | 5 fF, 1 MHz | 4.412 | 1.131 | 8.360 | 0.8647 | 0.5363 | | | |
| hp12t__ado22a_1 (per PC cycle) | 5 fF, 25 MHz | 6.623 | 1.603 | 12.576 | 0.8725 | 0.6089 | | | |
| hp12t__ado22a_1 (per PC cycle) | 10 fF, 1 MHz | 6.464 | 1.931 | 11.778 | 0.8361 | 0.5599 | | | |
| hp12t__ado22a_1 (per PC cycle) | 10 fF, 25 MHz | 10.290 | 2.981 | 18.734 | 0.8409 | 0.6194 | | | |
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
