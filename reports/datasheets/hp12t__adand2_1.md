# hp12t__adand2_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = A & B; X_N = A_N \| B_N |
| inputs | A, A_N, B, B_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 8.280 × 4.080 µm (18 sites), area 33.78 µm² (views/lef/hp12t__adand2_1.lef) |
| layout, model, schematic | cells/hp12t__adand2_1.tcl, views/hp12t.v, cells/hp12t__adand2_1.cdl |

![layout of hp12t__adand2_1](hp12t__adand2_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8216 | 0.7773 | 0.4644 | A -2.5 / 1.25; B -2.5 / 1.25 |
| ss_100C_1v60 | 0.9984 | 0.9284 | 0.5219 | A -1.25 / 1.25; B -1.25 / 1.25 |
| ff_n40C_1v95 | 0.6825 | 0.6515 | 0.4054 | A -2.5 / 0; B -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.0580 | 2.0595 | 0.1% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 1.0442 | 0.7810 | 25.2% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.2711 | 0.9613 | 24.4% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A, B (left to right).

| load, f | 00 | 10 | 01 | 11 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 2.2220 | 3.2171 | 2.2109 | 4.9410 | 0.5525 | 0.3536 | 0.8253 | 0.5743 |
| 5 fF, 25 MHz | 3.4298 | 4.2806 | 3.4375 | 8.2568 | 0.5846 | 0.4115 | 0.8542 | 0.6889 |
| 10 fF, 1 MHz | 3.6322 | 4.5863 | 3.6303 | 7.6630 | 0.5263 | 0.3392 | 0.8073 | 0.6218 |
| 10 fF, 25 MHz | 5.8738 | 6.7176 | 5.8900 | 13.1430 | 0.5531 | 0.3849 | 0.8296 | 0.7065 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__adand2_1 (per PC cycle) | 5 fF, 1 MHz | 3.148 | 1.075 | 6.154 | 0.8253 | 0.5743 | | | |
| hp12t__adand2_1 (per PC cycle) | 5 fF, 25 MHz | 4.851 | 1.520 | 10.427 | 0.8542 | 0.6889 | | | |
| hp12t__adand2_1 (per PC cycle) | 10 fF, 1 MHz | 4.878 | 1.838 | 9.537 | 0.8073 | 0.6218 | | | |
| hp12t__adand2_1 (per PC cycle) | 10 fF, 25 MHz | 7.906 | 2.809 | 16.489 | 0.8296 | 0.7065 | | | |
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
