# PRESENT S-box in hp12t: netlist, block, proof, energy

Assembled by `tests/sbox_report.sh` (`make reports`) from the reports `make check` wrote on 2026-12-17.
Netlist `block/sbox/present_sbox.v`, truth table `tests/cases/present_sbox.txt`.

```
PASS sbox_levels present_sbox: 48 2N-2N2P gates, every path crosses 5 phases after entry, each gate one PC after its inputs
PASS sbox_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
```

## Cells in the netlist (before taps and fillers)

| cell | count | area each (µm²) | area (µm²) |
|---|---|---|---|
| `hp12t__adand2_1` | 22 | 33.7824 | 743.21 |
| `hp12t__adand2_lvt_1` | 1 | 33.7824 | 33.78 |
| `hp12t__adbuf_1` | 11 | 22.5216 | 247.74 |
| `hp12t__adbuf_lvt_1` | 2 | 22.5216 | 45.04 |
| `hp12t__ador2_1` | 12 | 33.7824 | 405.39 |
| `hp12t__d2s_1` | 4 | 28.152 | 112.61 |
| `hp12t__s2d_1` | 4 | 28.152 | 112.61 |
| total | 56 | | 1700.38 |

## Block present_sbox: OpenROAD flow and merged sign-off

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-17,
8 cores. Netlist `block/sbox/present_sbox.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 77 |
| fillers and decaps placed by the flow | 87 |
| row utilisation | 73.1% |
| core area | 2432.333 um² |
| routed wire length | 3071 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 12.096 ns / 8.880 ns |
| PC0..PC3 (and DC0..DC3) load, pins + extracted wire (pF) | PC0 0.1742 PC1 0.1994 PC2 0.1612 PC3 0.2154  |

```
PASS block_drc_magic present_sbox: 0 errors
PASS block_drc_klayout present_sbox: 0 errors
PASS block_lvs present_sbox: top and 8 cell classes match uniquely
```

| step | s |
|---|---|
| openroad floorplan | 0.0 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 26.8 |
| openroad sta | 0.0 |
| openroad write | 0.0 |
| merge (KLayout) | 1.8 |
| DRC, Magic and KLayout | 5.4 |
| extraction and LVS | 21.1 |
| total | 55.4 |

## PRESENT S-box on the routed layout, ngspice, corner tt (1.8 V, 25 C)

Made by `bench/sbox_spice.sh tt` on Magic's flat extraction of
build/block/present_sbox/present_sbox.gds (582 devices, 3070 capacitors, C only: no wire R).
ngspice session 209 s, whole script 555 s. Logic at T = 40 ns: 32 of 32 evaluations right
(16 inputs in order, then stride 7; y read at (j+1)T + 3T/4 and (j+2)T + T/8, within 10% of a rail).
Latency: x sampled at PC0's rise (50% at jT + T/8); y0 crosses VPWR/2 51.66 ns after it at T = 40 ns,
i.e. in PC1's rise of the next period.
Frequency sweep (same session): T = 20 ns: 0 of 32 wrong; T = 10 ns: 0 of 32 wrong; T = 5 ns: 0 of 32 wrong; T = 2.5 ns: 24 of 32 wrong; T = 1.25 ns: 30 of 32 wrong; fastest passing T = 5 ns.

Energy per evaluation, inputs 0..F of the first pass (each after its predecessor in 0..F; 0 after 9), every
supply: PC0..PC3 per input, one period from each PC's own rise (entry..L3 of the input, L4/L5 of its
predecessor); VPWR (DC supply of the entry and exit
cells' static parts and of the wells) over 16 periods from PC1's rise of period 2, which hold the
exit flips of these 16 inputs, divided by 16. Total = the sum of the means. y0..y3 load 5 fF each.
At 1 MHz the same 16 evaluations are judged: 16 of 16 right.

| T | PC min (fJ) | PC max (fJ) | PC mean (fJ) | PC NED | PC NSD | VPWR mean (fJ) | total mean (fJ) |
|---|---|---|---|---|---|---|---|
| 40 ns | 217.1 | 390.3 | 292.9 | 0.4436 | 0.1737 | 99.8 | 392.7 |
| 1000 ns (1 MHz) | 148.9 | 303.6 | 211.5 | 0.5094 | 0.2043 | 114.1 | 325.6 |

PC per input 0..F (fJ), T = 40 ns: 371.4 248.4 307.5 276.5 390.3 217.1 303.2 261.7 366.4 264.6 285.1 245.6 351.5 226.2 286.9 284.3 

PC per input 0..F (fJ), T = 1000 ns: 303.6 168.8 241.8 196.9 277.0 151.1 229.4 179.8 242.8 173.8 215.8 179.7 250.1 148.9 224.7 199.1 

## PRESENT S-box on the routed layout, ngspice, corner ss (1.6 V, 100 C)

Made by `bench/sbox_spice.sh ss` on Magic's flat extraction of
build/block/present_sbox/present_sbox.gds (582 devices, 3070 capacitors, C only: no wire R).
ngspice session 87 s, whole script 102 s. Logic at T = 40 ns: 32 of 32 evaluations right
(16 inputs in order, then stride 7; y read at (j+1)T + 3T/4 and (j+2)T + T/8, within 10% of a rail).
Latency: x sampled at PC0's rise (50% at jT + T/8); y0 crosses VPWR/2 52.26 ns after it at T = 40 ns,
i.e. in PC1's rise of the next period.

Energy per evaluation, inputs 0..F of the first pass (each after its predecessor in 0..F; 0 after 9), every
supply: PC0..PC3 per input, one period from each PC's own rise (entry..L3 of the input, L4/L5 of its
predecessor); VPWR (DC supply of the entry and exit
cells' static parts and of the wells) over 16 periods from PC1's rise of period 2, which hold the
exit flips of these 16 inputs, divided by 16. Total = the sum of the means. y0..y3 load 5 fF each.
At 1 MHz the same 16 evaluations are judged: 16 of 16 right.

| T | PC min (fJ) | PC max (fJ) | PC mean (fJ) | PC NED | PC NSD | VPWR mean (fJ) | total mean (fJ) |
|---|---|---|---|---|---|---|---|
| 40 ns | 209.5 | 381.5 | 275.9 | 0.4509 | 0.1774 | 81.0 | 356.8 |
| 1000 ns (1 MHz) | 164.5 | 269.2 | 205.3 | 0.3887 | 0.1343 | 93.1 | 298.4 |

PC per input 0..F (fJ), T = 40 ns: 381.5 236.2 281.0 268.3 360.9 209.5 277.7 247.8 338.6 251.0 261.3 233.8 324.8 213.9 263.0 264.5 

PC per input 0..F (fJ), T = 1000 ns: 269.2 182.4 211.9 205.1 251.8 170.4 204.2 190.3 233.6 184.9 193.9 189.6 230.1 164.5 200.1 202.9 

## PRESENT S-box in sky130_fd_sc_hd (kit reference), tt, 25 C, 1.8 V DC

Written by `bench/kit_sbox.sh` (command: `bench/kit_sbox.sh` from the repo root; run time 23.7 s).
Yosys `synth -flatten; abc -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow*` (the low-power-flow cells left out) from the table in
`tests/cases/present_sbox.txt`; kit cells Magic-extracted from the kit GDS with parasitic C
(`ext2spice cthresh 0`), for measurement only. Inputs x3..x0 from ideal PWL sources (100 ps edges)
through kit `inv_1` drivers on their own supply; each output y3..y0 loaded by 5f; VPB tied to VPWR,
VNB to VGND. Sequence F (warm-up), 0, 1, ..., F: the energy of input k is the supply energy over the
period in which k follows k-1 (0 follows F). gmin = 1e-15 at T = 1000 ns. Outputs checked 100 ps
before each period's end against the table: all 32 correct.

## Cells (17 cells, area 107.603200 um^2 from the Liberty cell areas)

| cell | count | area (um^2) |
|---|---|---|
| `sky130_fd_sc_hd__a211o_1` | 1 | 8.758 |
| `sky130_fd_sc_hd__a21oi_1` | 1 | 5.005 |
| `sky130_fd_sc_hd__a22o_1` | 1 | 8.758 |
| `sky130_fd_sc_hd__a31oi_1` | 1 | 6.256 |
| `sky130_fd_sc_hd__and2_0` | 1 | 6.256 |
| `sky130_fd_sc_hd__nand2_1` | 1 | 3.754 |
| `sky130_fd_sc_hd__nand2b_1` | 1 | 6.256 |
| `sky130_fd_sc_hd__nor2_1` | 2 | 7.507 |
| `sky130_fd_sc_hd__nor2b_1` | 2 | 12.512 |
| `sky130_fd_sc_hd__o21ai_0` | 2 | 10.01 |
| `sky130_fd_sc_hd__or3_1` | 1 | 6.256 |
| `sky130_fd_sc_hd__xnor2_1` | 2 | 17.517 |
| `sky130_fd_sc_hd__xor2_1` | 1 | 8.758 |

## Energy per evaluation (fJ)

| input (from) | gate, T = 40 ns | gate, T = 1000 ns | drivers, T = 40 ns | drivers, T = 1000 ns |
|---|---|---|---|---|
| 0 (F) | 277.9 | 278.9 | -1.999 | -1.975 |
| 1 (0) | 105.2 | 106.1 | 49.35 | 49.48 |
| 2 (1) | 153.5 | 154.8 | 54.41 | 54.57 |
| 3 (2) | 155.1 | 156.3 | 48.53 | 48.5 |
| 4 (3) | 129.1 | 130 | 37.11 | 37.18 |
| 5 (4) | 86.63 | 87.56 | 53.08 | 53.19 |
| 6 (5) | 247.1 | 249.7 | 52.17 | 52.44 |
| 7 (6) | 115.2 | 116.2 | 51.02 | 51.08 |
| 8 (7) | 191.7 | 194 | 56.25 | 56.21 |
| 9 (8) | 124.3 | 125.5 | 54.29 | 54.56 |
| A (9) | 154.2 | 157.3 | 52.18 | 52.24 |
| B (A) | 109.7 | 110.7 | 51.1 | 51.26 |
| C (B) | 142.2 | 143.5 | 36.25 | 36.34 |
| D (C) | 111 | 111.9 | 54.13 | 54.24 |
| E (D) | 164.9 | 166.5 | 52.66 | 52.74 |
| F (E) | 71.31 | 72.24 | 50.94 | 51 |
| min | 71.31 | 72.24 | -1.999 | -1.975 |
| max | 277.9 | 278.9 | 56.25 | 56.21 |
| mean | 146.2 | 147.6 | 46.97 | 47.06 |
| NED = (max-min)/max | 0.7434 | 0.7410 | 1.0355 | 1.0351 |
| NSD = sigma/mean | 0.3640 | 0.3627 | 0.2934 | 0.2932 |

Gate = VPWR supply of the S-box cells; drivers = supply of the four input inverters. sigma is the
population standard deviation over the 16 inputs. A driver energy can be slightly negative (F to 0: all
four driver inputs rise and push charge through the pfets' gate overlap into their supply), so the
drivers' NED can exceed 1; it is shown only for completeness. Energies come from ideal integrators
(B source into 1 pF) in the deck, sampled at period boundaries.

## Beside the kit at 1 MHz (issue 20)

Energy per evaluation at T = 1000 ns, tt, mean over inputs 0..F (fJ): the hp12t S-box from every supply
(the tables above), the kit S-box from its cells' VPWR; neither counts what drives its inputs
(ideal sources here, the kit's input inverters on their own supply), both load each output by 5 fF.
Gated in `make check` (`tests/sbox_kit.sh`: hp12t <= 3 x kit).

| hp12t PC | hp12t VPWR | hp12t total | kit | ratio | kit with its input drivers | ratio |
|---|---|---|---|---|---|---|
| 211.5 | 114.1 | 325.6 | 147.57 | 2.21 | 194.63 | 1.67 |

    PASS sbox_vs_kit present_sbox: 325.6 fJ per evaluation at 1 MHz, tt, every supply (PC 211.5 + VPWR 114.1) against the kit's 147.57 fJ (its cells' VPWR; input drivers not counted): ratio 2.21 <= 3

## The same S-box from the leak-resistant _sec gates

`build/sbox/present_sbox_sec.v`, made from `block/sbox/present_sbox.v` by `block/sbox/sec.sed`: every 2N-2N2P
gate on PC_k replaced by its `_sec` variant with DC_k (entry and exit cells as they are).

### Block present_sbox_sec: OpenROAD flow and merged sign-off

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-17,
8 cores. Netlist `build/sbox/present_sbox_sec.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 90 |
| fillers and decaps placed by the flow | 111 |
| row utilisation | 73.2% |
| core area | 3772.368 um² |
| routed wire length | 4524 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 12.017 ns / 8.923 ns |
| PC0..PC3 (and DC0..DC3) load, pins + extracted wire (pF) | PC0 0.1856 PC1 0.2322 PC2 0.1579 PC3 0.2578 DC0 0.0411 DC1 0.0609 DC2 0.0434 DC3 0.0690  |

```
PASS block_drc_magic present_sbox_sec: 0 errors
PASS block_drc_klayout present_sbox_sec: 0 errors
PASS block_lvs present_sbox_sec: top and 8 cell classes match uniquely
```

| step | s |
|---|---|
| openroad floorplan | 0.0 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 113.2 |
| openroad sta | 0.2 |
| openroad write | 0.0 |
| merge (KLayout) | 3.0 |
| DRC, Magic and KLayout | 10.5 |
| extraction and LVS | 30.0 |
| total | 157.2 |

### PRESENT S-box from the leak-resistant _sec gates on the routed layout, ngspice, corner tt (1.8 V, 25 C)

Made by `SBOX=present_sbox_sec bench/sbox_spice.sh tt` on Magic's flat extraction of
build/block/present_sbox_sec/present_sbox_sec.gds (900 devices, 5166 capacitors, C only: no wire R).
ngspice session 495 s, whole script 1343 s. Logic at T = 40 ns: 32 of 32 evaluations right
(16 inputs in order, then stride 7; y read at (j+1)T + 3T/4 and (j+2)T + T/8, within 10% of a rail).
Latency: x sampled at PC0's rise (50% at jT + T/8); y0 crosses VPWR/2 51.99 ns after it at T = 40 ns,
i.e. in PC1's rise of the next period.
Frequency sweep (same session): T = 20 ns: 0 of 32 wrong; T = 10 ns: 0 of 32 wrong; T = 5 ns: 0 of 32 wrong; T = 2.5 ns: 25 of 32 wrong; T = 1.25 ns: 30 of 32 wrong; fastest passing T = 5 ns.

Energy per evaluation, inputs 0..F of the first pass (each after its predecessor in 0..F; 0 after 9), every
supply: PC0..PC3 per input, one period from each PC's own rise (entry..L3 of the input, L4/L5 of its
predecessor); DC0..DC3 in the same windows as their PC; VPWR (DC supply of the entry and exit
cells' static parts and of the wells) over 16 periods from PC1's rise of period 2, which hold the
exit flips of these 16 inputs, divided by 16. Total = the sum of the means. y0..y3 load 5 fF each.
At 1 MHz the same 16 evaluations are judged: 16 of 16 right.

| T | PC min (fJ) | PC max (fJ) | PC mean (fJ) | PC NED | PC NSD | DC mean (fJ) | VPWR mean (fJ) | total mean (fJ) |
|---|---|---|---|---|---|---|---|---|
| 40 ns | 807.1 | 892.2 | 837.9 | 0.0954 | 0.0298 | -50.5 | 102.8 | 890.2 |
| 1000 ns (1 MHz) | 497.3 | 565.0 | 521.9 | 0.1199 | 0.0423 | -52.5 | 118.1 | 587.6 |

PC per input 0..F (fJ), T = 40 ns: 819.8 816.3 835.4 813.5 872.7 808.7 835.6 807.1 892.2 841.1 825.6 819.5 880.4 837.8 850.3 851.1 

PC per input 0..F (fJ), T = 1000 ns: 500.9 505.3 518.1 497.3 560.6 499.1 522.6 502.5 565.0 517.7 505.9 514.1 559.8 517.2 523.4 541.7 
