# Block ci_block: OpenROAD flow and merged sign-off

Made by `tests/block.sh` (run by `make check`; `make reports` copies it here) on 2026-12-17,
8 cores. Netlist `tests/cases/ci_block.v`, flow `block/run.tcl` at UTIL = 70%, PC period 40 ns.

| figure | value |
|---|---|
| cells (netlist + taps, fillers not counted) | 71 |
| fillers and decaps placed by the flow | 78 |
| row utilisation | 73.5% |
| core area | 2207.117 um² |
| routed wire length | 2248 um |
| detailed-route violations | 0 |
| antenna violations | 0 |
| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | 10.732 ns / 9.059 ns |
| PC0..PC3 (and DC0..DC3) load, pins + extracted wire (pF) | PC0 0.0596 PC1 0.1132 PC2 0.1830 PC3 0.0544 DC0 0.0040 DC1 0.0121 DC2 0.0154 DC3 0.0093  |

```
PASS block_drc_magic ci_block: errors == 0; top_read == 1 (1 row)
PASS block_drc_klayout ci_block: items == 0; rules_run min 236 >= 1 at hit=none; top_read == 1 (1 row)
PASS block_lvs ci_block: top_read == 1; unique == 1; cells min 31 >= 1 at result=Circuits match uniquely.; cells_not_equivalent == 0 (1 row)
```

| step | s |
|---|---|
| openroad floorplan | 0.1 |
| openroad tapcell | 0.0 |
| openroad pdn | 0.0 |
| openroad place | 0.0 |
| openroad route | 130.1 |
| openroad sta | 0.0 |
| openroad write | 0.0 |
| merge (KLayout) | 3.1 |
| DRC, Magic and KLayout | 10.0 |
| extraction and LVS | 16.3 |
| total | 160.0 |
