# hp12t — an adiabatic standard-cell library for SKY130 (holdphase_cells)

2N-2N2P dual-rail gates driven by a four-phase trapezoidal power clock (PC0..PC3), plus the
static cells OpenROAD needs (inverter, buffer, tie, tap, fill, decap), for a low-throughput
sensor tag whose crypto core must leak little through its supply. Library `hp12t`, SITE `hp12t`
(0.46 × 4.08 µm, 12 tracks of 0.34 µm), cells `hp12t__<function>_<drive>`.

## Two commands (fresh chip machine, `$PDK_ROOT` set)

    make          # builds every cell and view into build/
    make check    # the whole suite; ends with "N passed, N failed", non-zero on any failure

`make CELLS="hp12t__inv_1 hp12t__tap_1"` limits both to some cells; a name without a source in
`cells/`, a missing `PDK_ROOT` or a missing tool stops at once with one line naming it.
`make views` copies regenerated LEF into `views/` after a deliberate layout change.
`tests/runtime.sh` measures both commands at -j2 and -j$(nproc) into `reports/runtime.md`.

## Where things are

| what | where |
|---|---|
| template (grid, tracks, SITE, rails, well/implant edges, pin grid) | `tech/template.tcl` |
| layout procedures: gencell devices, li1 lanes, met1 tracks, pins, frame | `tcl/hp12t.tcl` |
| one cell: layout source and hand-written CDL side by side | `cells/hp12t__<cell>.tcl`, `.cdl` |
| benches | `bench/` |
| LEF (cells, SITE), Verilog | `views/lef/`, `views/hp12t_site.lef`, `views/hp12t.v` |
| checks, planted faults | `tests/` (`tests/cases/` own inputs) |
| reports (sign-off table, run time) | `reports/` |

Layout scheme: each transistor comes from Magic's sky130 gencell generator and sits in a slot
of three sites (source lane, gate lane, drain lane); nfets share one diffusion edge at the
bottom, pfets one at the top. Every terminal is jogged on li1 to its lane (x = 0.23 + 0.46k);
nets join on met1 tracks (y = 0.17 + 0.34k) chosen by `hp12t::route`, which refuses any
placement that would break li1 or met1 spacing. Implants and areaid.sc are written from the
template as Magic mask hints; the tap cell alone holds well and substrate ties.

## What `make check` runs, per cell

- Magic `drc(full)` and the kit KLayout deck (`sky130A_mr.drc`, feol/beol/offgrid) = 0 on the
  cell between taps and on an abutment array (mirrored in X, two rows flipped to share a rail).
- netgen LVS of the extracted netlist against the hand-written CDL (unique match); cells without
  devices must extract with no devices and the CDL's ports.
- committed LEF (and the SITE LEF) equal the regenerated ones.
- KLayout XOR of diff/poly/li1/met1 against every sky130_fd_sc_hd cell; smallest ratio reported.
- static cells on Magic-extracted netlists with parasitics at tt and ss: inv/buf against the
  Verilog model, tie levels under load, decap capacitance; tap continuity in an extracted array.
- planted faults (damaged copies built under `build/faults`): spacing cut, only contact removed,
  LEF pin moved, a kit cell under a library name; each must be caught by its check.

## Tools (versions this library was built and checked with)

Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, Icarus Verilog 13.0,
OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69; sky130A from `$PDK_ROOT`. Nothing else is installed;
no package substitution was needed.
