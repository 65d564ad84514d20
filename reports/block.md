# CI block: ci_block

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-16,
1 cores. Netlist `tests/cases/ci_block.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 20 |
| fillers and decaps placed by the flow | 27 |
| row utilisation | 71.1% |
| core area | 506.736 um² |
| routed wire length | 352 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 12.200 ns / 8.861 ns |
| PC0..PC3 load, pins + extracted wire (pF) | PC0 0.0385 PC1 0.0432 PC2 0.0300 PC3 0.0170  |

```
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 11 cell classes match uniquely
```

| step | s |
|---|---|
| openroad floorplan | 0.0 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 12.7 |
| openroad sta | 0.0 |
| openroad write | 0.0 |
| merge (KLayout) | 2.1 |
| DRC, Magic and KLayout | 5.4 |
| extraction and LVS | 3.1 |
| total | 23.4 |
