# hp12t__adand2_lvt_sec_1

2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall).

Made by `tclsh bench/datasheets.tcl reports/datasheets` (run by `make reports`) from the files named in each section.

| | |
|---|---|
| function | X = A & B; X_N = A_N \| B_N |
| inputs | A, A_N, B, B_N (each input with its complement rail `_N`) |
| outputs | X, X_N |
| power clock | PC (its own pin; a phase of PC0..PC3) |
| discharge clock | DC: the pulse DC_k inside the wait of the gate's PC_k (README, "Discharge clock"); nfets empty X and X_N (and through them the inner and dummy nodes) to VGND while it is high |
| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |
| width × height | 13.800 × 4.080 µm (30 sites), area 56.30 µm² (views/lef/hp12t__adand2_lvt_sec_1.lef) |
| layout, model, schematic | cells/hp12t__adand2_lvt_sec_1.tcl, views/hp12t.v, cells/hp12t__adand2_lvt_sec_1.cdl |

![layout of hp12t__adand2_lvt_sec_1](hp12t__adand2_lvt_sec_1.png)

## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)

| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.4753 | 0.4612 | 0.1965 | A -2.5 / 0; B -2.5 / 0 |
| ss_100C_1v60 | 0.7489 | 0.7159 | 0.3012 | A -2.5 / 1.25; B -2.5 / 1.25 |
| ff_n40C_1v95 | 0.2675 | 0.2619 | 0.1288 | A -2.5 / 0; B -2.5 / 0 |


## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)

| figure | X | X_N | mismatch |
|---|---|---|---|
| extracted capacitance, sum of parasitic caps on the node (fF) | 3.1868 | 3.1892 | 0.1% |
| t_rise PC→rail, mean over codes, 5 fF (ns) | 0.3977 | 0.3927 | 1.3% |
| t_rise PC→rail, mean over codes, 10 fF (ns) | 0.6121 | 0.6034 | 1.4% |

## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)

Codes: bit i is input i of A, B (left to right).

| load, f | 00 | 10 | 01 | 11 | NED codes | NSD codes | NED pairs | NSD pairs |
|---|---|---|---|---|---|---|---|---|
| 5 fF, 1 MHz | 7.1327 | 6.8241 | 7.2400 | 7.1284 | 0.0574 | 0.0219 | 0.1065 | 0.0336 |
| 5 fF, 25 MHz | 9.7674 | 9.5017 | 9.8843 | 9.8346 | 0.0387 | 0.0151 | 0.0755 | 0.0240 |
| 10 fF, 1 MHz | 8.7569 | 8.4601 | 8.8635 | 8.7609 | 0.0455 | 0.0173 | 0.0858 | 0.0270 |
| 10 fF, 25 MHz | 14.1615 | 13.9353 | 14.2989 | 14.3071 | 0.0260 | 0.0106 | 0.0516 | 0.0166 |

## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)

Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,
max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers.
Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs.

| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| hp12t__adand2_lvt_sec_1 (per PC cycle) | 5 fF, 1 MHz | 7.081 | 6.662 | 7.456 | 0.1065 | 0.0336 | | | |
| hp12t__adand2_lvt_sec_1 (per PC cycle) | 5 fF, 25 MHz | 9.747 | 9.312 | 10.072 | 0.0755 | 0.0240 | | | |
| hp12t__adand2_lvt_sec_1 (per PC cycle) | 10 fF, 1 MHz | 8.710 | 8.296 | 9.074 | 0.0858 | 0.0270 | | | |
| hp12t__adand2_lvt_sec_1 (per PC cycle) | 10 fF, 25 MHz | 14.176 | 13.747 | 14.494 | 0.0516 | 0.0166 | | | |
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

## Cost of the variant (beside hp12t__adand2_lvt_1)

| figure | hp12t__adand2_lvt_sec_1 | hp12t__adand2_lvt_1 |
|---|---|---|
| area (µm², views/lef) | 56.30 | 33.78 |
| 5 fF, 1 MHz: mean energy per cycle (fJ) / NED over code pairs | 7.081 / 0.1065 | 3.205 / 0.5945 |
| 5 fF, 25 MHz: mean energy per cycle (fJ) / NED over code pairs | 9.747 / 0.0755 | 3.842 / 0.7997 |
| 10 fF, 1 MHz: mean energy per cycle (fJ) / NED over code pairs | 8.710 / 0.0858 | 4.025 / 0.6152 |
| 10 fF, 25 MHz: mean energy per cycle (fJ) / NED over code pairs | 14.176 / 0.0516 | 6.274 / 0.7513 |
