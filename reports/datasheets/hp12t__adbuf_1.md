# hp12t__adbuf_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = A; X_N = A_N |
| inputs | A, A_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 5.520 × 4.080 µm (12 sites), area 22.52 µm² (views/lef/hp12t__adbuf_1.lef) |
| layout, model, schematic | cells/hp12t__adbuf_1.tcl, views/hp12t.v, cells/hp12t__adbuf_1.cdl |

![layout of hp12t__adbuf_1](hp12t__adbuf_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.7735 | 0.7694 | 0.4376 | A -2.5 / 0 |
| ss_100C_1v60 | 0.9279 | 0.9228 | 0.4953 | A -2.5 / 1.25 |
| ff_n40C_1v95 | 0.6462 | 0.6432 | 0.3824 | A -2.5 / 0 |

## Drive (bench/drive.sh, ss 1.6 V 100 C, T = 40 ns)

Keeps >= 95% of the PC amplitude on its high rail in hold up to 226.3 fF on each of X and X_N (a fan-out of 447 adbuf inputs beside 20 fF of wire).

## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 1.7414 | 1.7407 | 0.0% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.8823 | 0.8716 | 1.2% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.0927 | 1.0838 | 0.8% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A (left to right).

| load, f | 0 | 1 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 3.1900 | 3.3163 | 0.0381 | 0.0194 | 0.5701 | 0.3821 |
| 5 fF, 25 MHz | 5.1194 | 5.3384 | 0.0410 | 0.0209 | 0.6496 | 0.4649 |
| 10 fF, 1 MHz | 5.2392 | 5.3666 | 0.0237 | 0.0120 | 0.6570 | 0.4791 |
| 10 fF, 25 MHz | 8.7154 | 8.9463 | 0.0258 | 0.0131 | 0.7070 | 0.5368 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 (per PC cycle) | 5 fF, 1 MHz | 3.253 | 1.967 | 4.576 | 0.5701 | 0.3821 | | | |
| hp12t__adbuf_1 (per PC cycle) | 5 fF, 25 MHz | 5.229 | 2.738 | 7.814 | 0.6496 | 0.4649 | | | |
| hp12t__adbuf_1 (per PC cycle) | 10 fF, 1 MHz | 5.303 | 2.718 | 7.925 | 0.6570 | 0.4791 | | | |
| hp12t__adbuf_1 (per PC cycle) | 10 fF, 25 MHz | 8.831 | 4.023 | 13.732 | 0.7070 | 0.5368 | | | |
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
