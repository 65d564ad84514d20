# Block ci_block: OpenROAD flow and merged sign-off

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-16,
8 cores. Netlist `tests/cases/ci_block.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 25 |
| fillers and decaps placed by the flow | 29 |
| row utilisation | 71.5% |
| core area | 619.344 um² |
| routed wire length | 421 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 12.213 ns / 8.855 ns |
| PC0..PC3 load, pins + extracted wire (pF) | PC0 0.0394 PC1 0.0427 PC2 0.0294 PC3 0.0187  |

```
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 15 cell classes match uniquely
```

| step | s |
|---|---|
| openroad floorplan | 0.0 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 30.0 |
| openroad sta | 0.0 |
| openroad write | 0.0 |
| merge (KLayout) | 1.5 |
| DRC, Magic and KLayout | 7.4 |
| extraction and LVS | 3.2 |
| total | 42.4 |
