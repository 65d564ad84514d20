# Block ci_block: OpenROAD flow and merged sign-off

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-16,
8 cores. Netlist `tests/cases/ci_block.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 53 |
| fillers and decaps placed by the flow | 68 |
| row utilisation | 71.9% |
| core area | 1707.888 um² |
| routed wire length | 1586 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 10.773 ns / 9.061 ns |
| PC0..PC3 load, pins + extracted wire (pF) | PC0 0.0390 PC1 0.0844 PC2 0.1459 PC3 0.0200  |

```
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 25 cell classes match uniquely
```

| step | s |
|---|---|
| openroad floorplan | 0.1 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 209.3 |
| openroad sta | 0.1 |
| openroad write | 0.0 |
| merge (KLayout) | 4.1 |
| DRC, Magic and KLayout | 16.5 |
| extraction and LVS | 18.6 |
| total | 249.2 |
