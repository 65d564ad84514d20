# hp12t__adbuf_sec_2

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = A; X_N = A_N |
| inputs | A, A_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| discharge clock | DC: the pulse DC_k inside the wait of the gate's PC_k (README, "Discharge clock"); nfets empty X and X_N (and through them the inner and dummy nodes) to VGND while it is high |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 8.280 × 4.080 µm (18 sites), area 33.78 µm² (views/lef/hp12t__adbuf_sec_2.lef) |
| layout, model, schematic | cells/hp12t__adbuf_sec_2.tcl, views/hp12t.v, cells/hp12t__adbuf_sec_2.cdl |

![layout of hp12t__adbuf_sec_2](hp12t__adbuf_sec_2.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.6983 | 0.6955 | 0.4363 | A -2.5 / 0 |
| ss_100C_1v60 | 0.8276 | 0.8237 | 0.4676 | A -2.5 / 0 |
| ff_n40C_1v95 | 0.5881 | 0.5861 | 0.4149 | A -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 2.1428 | 2.1405 | 0.1% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 1.0068 | 1.0032 | 0.4% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 1.1998 | 1.1967 | 0.3% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A (left to right).

| load, f | 0 | 1 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 6.1594 | 6.3085 | 0.0236 | 0.0120 | 0.0240 | 0.0120 |
| 5 fF, 25 MHz | 9.8956 | 10.1505 | 0.0251 | 0.0127 | 0.0253 | 0.0127 |
| 10 fF, 1 MHz | 9.4898 | 9.6466 | 0.0163 | 0.0082 | 0.0166 | 0.0082 |
| 10 fF, 25 MHz | 15.4876 | 15.7627 | 0.0175 | 0.0088 | 0.0176 | 0.0088 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__adbuf_sec_2 (per PC cycle) | 5 fF, 1 MHz | 6.234 | 6.157 | 6.309 | 0.0240 | 0.0120 | | | |
| hp12t__adbuf_sec_2 (per PC cycle) | 5 fF, 25 MHz | 10.023 | 9.894 | 10.151 | 0.0253 | 0.0127 | | | |
| hp12t__adbuf_sec_2 (per PC cycle) | 10 fF, 1 MHz | 9.568 | 9.487 | 9.647 | 0.0166 | 0.0082 | | | |
| hp12t__adbuf_sec_2 (per PC cycle) | 10 fF, 25 MHz | 15.625 | 15.485 | 15.763 | 0.0176 | 0.0088 | | | |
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

## Cost of the variant (beside hp12t__adbuf_2)

| figure | hp12t__adbuf_sec_2 | hp12t__adbuf_2 |
|---|---|---|
| area (µm², views/lef) | 33.78 | 22.52 |
| 5 fF, 1 MHz: mean energy per cycle (fJ) / NED over code pairs | 6.234 / 0.0240 | 3.860 / 0.4929 |
| 5 fF, 25 MHz: mean energy per cycle (fJ) / NED over code pairs | 10.023 / 0.0253 | 5.953 / 0.5996 |
| 10 fF, 1 MHz: mean energy per cycle (fJ) / NED over code pairs | 9.568 / 0.0166 | 5.859 / 0.6131 |
| 10 fF, 25 MHz: mean energy per cycle (fJ) / NED over code pairs | 15.625 / 0.0176 | 9.307 / 0.6735 |
