# hp12t__ador3_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = A \| B \| C; X_N = A_N & B_N & C_N |
| inputs | A, A_N, B, B_N, C, C_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 11.040 × 4.080 µm (24 sites), area 45.04 µm² (views/lef/hp12t__ador3_1.lef) |
| layout, model, schematic | cells/hp12t__ador3_1.tcl, views/hp12t.v, cells/hp12t__ador3_1.cdl |

![layout of hp12t__ador3_1](hp12t__ador3_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8122 | 0.8837 | 0.4806 | A -1.25 / 1.25; B -1.25 / 1.25; C -1.25 / 1.25 |
| ss_100C_1v60 | 0.9686 | 1.091 | 0.541 | A -1.25 / 1.25; B -1.25 / 1.25; C -1.25 / 1.25 |
| ff_n40C_1v95 | 0.6813 | 0.7307 | 0.4193 | A -2.5 / 1.25; B -2.5 / 1.25; C -2.5 / 1.25 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.7356 | 2.7371 | 0.1% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.7710 | 1.1726 | 34.2% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 0.9273 | 1.4013 | 33.8% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A, B, C (left to right).

| load, f | 000 | 100 | 010 | 110 | 001 | 101 | 011 | 111 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 6.1578 | 2.0373 | 2.9122 | 2.0005 | 3.4760 | 2.0394 | 2.8698 | 1.9963 | 0.6758 | 0.4513 | 0.8436 | 0.7222 |
| 5 fF, 25 MHz | 10.5573 | 3.0919 | 3.7364 | 3.0317 | 4.1260 | 3.0576 | 3.6701 | 3.0336 | 0.7128 | 0.5599 | 0.8531 | 0.8837 |
| 10 fF, 1 MHz | 9.2453 | 3.1285 | 3.9573 | 3.0967 | 4.4623 | 3.1354 | 3.9122 | 3.1008 | 0.6651 | 0.4578 | 0.8183 | 0.7477 |
| 10 fF, 25 MHz | 16.2138 | 5.0063 | 5.6448 | 4.9503 | 5.9930 | 4.9770 | 5.5695 | 4.9467 | 0.6949 | 0.5447 | 0.8262 | 0.8666 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__ador3_1 (per PC cycle) | 5 fF, 1 MHz | 2.936 | 1.247 | 7.976 | 0.8436 | 0.7222 | | | |
| hp12t__ador3_1 (per PC cycle) | 5 fF, 25 MHz | 4.288 | 1.781 | 12.127 | 0.8531 | 0.8837 | | | |
| hp12t__ador3_1 (per PC cycle) | 10 fF, 1 MHz | 4.255 | 2.047 | 11.265 | 0.8183 | 0.7477 | | | |
| hp12t__ador3_1 (per PC cycle) | 10 fF, 25 MHz | 6.663 | 3.157 | 18.162 | 0.8262 | 0.8666 | | | |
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
