# hp12t — an adiabatic standard-cell library for SKY130 (holdphase_cells)

2N-2N2P dual-rail gates driven by a four-phase trapezoidal power clock (PC0..PC3), plus the
static cells OpenROAD needs (inverter, buffer, tie, tap, fill, decap), for a low-throughput
sensor tag whose crypto core must leak little through its supply. Library `hp12t`, SITE `hp12t`
(0.46 × 4.08 µm, 12 tracks of 0.34 µm), cells `hp12t__<function>_<drive>`.

## Two commands (fresh chip machine, `$PDK_ROOT` and `$FLOW_HOME` set)

    make          # builds every cell and view into build/
    make check    # the whole suite; ends with "N passed, N failed", non-zero on any failure

`make CELLS="hp12t__inv_1 hp12t__tap_1"` limits both to some cells. The kit is `PDK` (default
`sky130A`) under `$PDK_ROOT`, the Liberty corners `CORNERS` (default all three); a cell without a
source in `cells/`, a kit or corner that is not there, a missing `PDK_ROOT` or a missing tool
stops at once with one line naming it, before anything is written (`tests/badinput.sh` proves it
with the made-up name `nokit` on make and on every bench that takes a corner).
`make` also leaves each cell's Magic view in `build/mag/` (and GDS, extracted netlists, LEF
beside it under `build/`). `make views` copies regenerated LEF, Liberty and the library CDL into
`views/` after a deliberate change;
`make reports` copies the reports that `make check` wrote under `build/reports/` into
`reports/`, and runs the reported-only benches (energy per code, the kit beside it, the PC
frequency sweep, the mutual information) and the datasheet generator into `reports/` (`make
check` itself never writes a committed file). Python packages come pinned from PyPI into
`build/venv` (`bench/requirements.txt`: NumPy for the suite, matplotlib for the plots); `make
check` makes that venv first. With a subset of `CELLS`, only the per-cell checks run, and `make
check` says so in one line. `.ci/run` (what CI runs) installs the Debian packages the suite uses
if one is missing, checks the preinstalled EDA tools one line each, makes the venv and runs `make check`.
`tests/runtime.sh [JOBS...]` measures both commands from an empty build/ and an empty HOME at -j2
(pinned to two cores) and -j$(nproc), or at the job counts given, with the peak memory, into
`reports/runtime.md`.

### How the suite counts

Every check runs through `tests/check.sh`, which keeps its PASS/FAIL lines in `build/res/<check>`;
a check that crashes, exits non-zero or prints no verdict becomes a FAIL line naming it, and make
(`-k`) goes on with the rest. `tests/summary.sh` then holds the lines against the verdicts the
suite expects (`tests/expected.sh`: check and subject of every line, per cell and library-wide);
one that is missing is "FAIL … not run". Figures not yet met live in one list, `tests/unmet.txt`
(check, subject, limit, last measured value, what it waits on): a FAIL on that list prints as
UNMET and is not counted, a row whose check now passes or did not run is a FAIL, and the whole
list is printed just before the last line, `N passed, N failed`; `make check` exits non-zero on
any failure. `make release VERSION=x.y` refuses with one line while the list holds a row;
otherwise it packs the views, every cell's GDS and the datasheets into `build/release/`.
Every verdict comes from one judge, `tests/judge.sh`: a check measures, writes what it measured
as a table (a row per item; a measurement the tool did not write is `-`, never 0), and hands the
table with its rules (`COL<=LIMIT`, `COL>=LIMIT`, `COL==LIMIT`, `COL~REF:TOL`, ...) to the
judge, which prints one PASS/FAIL line per subject with the worst value of each rule. A value
that is not a finite number, a missing or empty table, a header without rows, a missing column,
row or subject, or a line that does not parse is a FAIL that names it. `tests/gates.md` lists
every gate (figure, side and limit, where the limit is written, the planted cases that prove
it); a verdict of a check not listed there fails the summary. `tests/check.sh` keeps each table
a check judged, with the judge's arguments, and `tests/garbled.sh` (the `garbled` gate, after
all others) runs each gate's judge call again on its table removed, emptied and with one value
garbled: each must FAIL by name. Each check runs in a cleared environment: only `PATH`, `HOME`,
`LANG`, `PDK_ROOT`, `FLOW_HOME`, `PDK` and `OMP_NUM_THREADS` pass (`CELLS` and `CORNERS` are
make's variables), so nothing a caller exported changes what is measured or judged.
The suite's own planted cases (`tests/suite_faults.sh`) run in `make check` too: a check that
dies silently, a Python without NumPy, STA with no clocks, tools that print nothing, cut
reports, logs without their result line, measurements the simulator did not write, the judge
on every kind of input that is not a measurement and on each kind of limit just past and just
inside, a kit XOR against no kit cell, a damaged library CDL, the unmet rules, the release rule,
a verdict of a check that is not a gate, a caller's environment, the phase bench's loads under
another awk, the exit-flip and S-box gates just past and just inside their limits.

## Cells

| cell | what | transistors |
|---|---|---|
| `hp12t__inv_1`, `hp12t__buf_1` | static inverter, buffer (VPWR) | 1N+1P, 2N+2P |
| `hp12t__inv_2`, `hp12t__inv_4` | static inverter, 2 and 4 inv_1 pairs in parallel | 2N+2P, 4N+4P |
| `hp12t__buf_2`, `hp12t__buf_4` | static buffer: inv_1 stage, then 2 or 4 parallel output pairs | 3N+3P, 5N+5P |
| `hp12t__conb_1` | tie: HI and LO | 1N+1P |
| `hp12t__tap_1` | the only well/substrate ties (2 sites) | — |
| `hp12t__fill_1/2/4`, `hp12t__decap_6` | filler, decoupling | —, 2N+2P |
| `hp12t__adbuf_1` (`_lvt_1`) | 2N-2N2P buffer/inverter: X = A, X_N = !A on PC | 4N+2P |
| `hp12t__adbuf_2`, `hp12t__adbuf_4` | the same, stronger: devices wider (pfets 1.40, nfets 0.70 µm; 12 sites), and that twice in parallel (24 sites); loads they hold at ss in `reports/drive.md` | 4N+2P, 8N+4P |
| `hp12t__adand2_1` (`_lvt_1`) | 2N-2N2P AND2/NAND2 | 6N+2P |
| `hp12t__ador2_1` | 2N-2N2P OR2/NOR2 | 6N+2P |
| `hp12t__adand3_1`, `hp12t__ador3_1` | 2N-2N2P AND3/NAND3, OR3/NOR3 | 8N+2P |
| `hp12t__ada21o_1`, `hp12t__ado21a_1` | 2N-2N2P AO21/AOI21: X = (A1&A2)\|B1; OA21/OAI21: X = (A1\|A2)&B1 | 8N+2P |
| `hp12t__ada22o_1`, `hp12t__ado22a_1` | 2N-2N2P AO22/AOI22, OA22/OAI22 (inputs A1, A2, B1, B2) | 10N+2P |
| `hp12t__ada211o_1` | 2N-2N2P AO211/AOI211: X = (A1&A2)\|B1\|C1 | 10N+2P |
| `hp12t__adxor2_1` | 2N-2N2P XOR2/XNOR2: X = A^B; both sides two series pairs in parallel | 10N+2P |
| `hp12t__adbuf_sec_1` (`_lvt_`: `hp12t__adbuf_lvt_sec_1`), `hp12t__adbuf_sec_2` | leak-resistant buffers (issue 11): the plain gate plus two nfets that empty X and X_N to VGND on the discharge clock DC (below) | 6N+2P |
| `hp12t__adand2_sec_1` (`hp12t__adand2_lvt_sec_1`), `hp12t__ador2_sec_1` | leak-resistant AND2/OR2: the same, plus two dummy nfets (below) | 10N+2P |
| `hp12t__s2d_1` | entry: static A -> dual rail on PC; transparent while PC is high, so A may change only in PC's wait | 5N+3P |
| `hp12t__d2s_1` | exit: dual rail -> static X held in all phases; a static CMOS NOR latch (below) | 5N+5P |

Not in the library: a full adder (adfa_1, or adxor3 + admaj3). In the three-site-per-device slot
scheme the majority gate alone is 12 nfets = 36 sites (16.6 µm) and XOR3 22 nfets = 66 sites:
wider than the 15 µm that the latch-up rule LU.2 allows between a cell's far diffusion and the
tap beside it (the abutment-array check puts each cell at a row end). It waits for a compact
(shared-diffusion) layout scheme.

Not yet leak-resistant (no `_sec` variant): the 3- and 4-input gates and adxor2_1, for the same
reason, and adbuf_4. A `_sec` variant adds two discharge nfets (six sites) and, for each inner
node of a series stack, dummies that put the same charge on the rising rail in every code
(below). AND3/OR3/AO21/OA21 with the discharge pair alone are 30 sites, the most that passes
LU.2 in the abutment array, with no room for their dummies (AND3's stack has two inner nodes);
the 4-input gates and adxor2_1 are 30 sites already. adbuf_4 would fit (30 sites) and is not
built yet.

Known limit: the gates' energies (`bench/energy.sh`, and so `tests/energy_sec.sh`, the datasheets,
the sweep and the mutual information of single gates) count PC and VPWR (the gate's wells, issue
20) but not a `_sec` gate's DC: with DC1 counted the AND/OR `_sec` gates' pair NED at 1 MHz, 5 fF
is 13-14% (measured while adding VPWR), for issue 21 ("every supply in the trace"). With VPWR
counted, adand2_lvt_sec_1's NED at 1 MHz, 5 fF is 10.7%: its wells take about 0.4 fJ a cycle of
coupling charge from the input rails' edges, and the one-period window also holds the next
input's rise (a row of `tests/unmet.txt`).

Known limit: `hp12t__s2d_1`'s Liberty still times A as for an edge-triggered stage
(`hold_rising`, measured at a 5 ns PC ramp); the real constraint is A stable until PC falls.
The Verilog model flags a change of A while PC is high, and every bench, test and STA run here
moves static inputs in PC0's wait.

Exit cell: `hp12t__d2s_1` holds X = A in all four phases with two static CMOS NOR gates,
QN = NOR(A, Q) and Q = NOR(A_N, QN), and X = !QN. The rail that pulls a node down also cuts that
node's pull-up (the A pfet in series with the Q pfet), so no pull-up ever fights a pull-down:
`tests/contention.tcl` finds no path from VPWR to VGND in any of its 16 gate states. The cell it
replaces (issue 20) held its state in a latch of two inverters that each set/reset nfet had to
overpower while its rail rose with PC: about 1.8 pJ a flip from VPWR at 1 MHz, growing with the
period (the S-box drew 16 times more from VPWR than from its power clocks). The input pfets are
weak (L = 0.75 µm, at VPWR): a slow rail passes through both thresholds, and they limit what flows
meanwhile. `bench/flip_energy.sh` measures its VPWR energy per flip, the entry cell's beside it
(`reports/flip_energy.md`): 43 fJ a rising flip (16 of them charge the 5 fF load) and 26 fJ a
falling one at 1 MHz, 35 and 21 fJ at 25 MHz; at a 10 µs period still 133 and 83 fJ, as the
time a rail spends between the thresholds grows with the ramp.

2N-2N2P gates: latch pfets (pfet_01v8, or pfet_01v8_lvt at L = 0.35 µm in `_lvt_` cells) from PC
to X/X_N, cross-coupled nfets to VGND, the function's nfet network discharging X_N and its
complement's discharging X. Every gate gives the function on X and its complement on X_N, so it
is both the AND-type and the inverting gate. Pins: the inputs (A, B, C or A1, A2, B1, B2, C1),
each with its complement rail `_N`, then PC, X, X_N, VGND, VPWR, VPB, VNB; PC is a pin
on li1 whose net runs on its own met1 track (y = 2.21 µm), never a rail.

## Discharge clock (the `_sec` cells)

A plain 2N-2N2P gate ends each cycle with the rail that was high still holding about |Vtp|
(the latch pfet stops conducting there), so the next evaluation costs little when the output
repeats and much when it flips: 80% NED over code pairs. A `_sec` cell has one more clock pin,
`DC`, and two nfets (X to VGND, X_N to VGND) on it. A gate on PC_k takes DC_k: a trapezoid of
the same period that rises 3/8 into PC_k's wait, ramps in T/32, stays high T/16 and is low again
at 7/8 of the wait (`dcpulse` in `bench/model.sh`), so it never conducts while PC_k is above 0 V
(no crowbar: the earlier tries with PC_k+2 gates crowbarred in PC_k's ramps) and it fires after
the inputs, which rise in this wait, are half up. Every evaluation then starts from two empty
rails. The series stack's inner node n1 of AND/OR is still hung on the rising rail in one code
(AND: A=1, B=0), so two dummy nfets hang a dead-end node on the rising rail in the other codes
(AND: `MY0` on X_N through A_N, `MY1` on X through A; widths set from the per-code energy, as n1
has two junctions and more wire); the inner and dummy nodes are emptied through their rail while DC is high. The
Verilog model clears both rails on DC and flags a DC rise while PC is not low. The clock
generator of a block supplies DC0..DC3 beside PC0..PC3 (top-level pins, routed as nets).
`tests/energy_sec.sh` (in `make check`) gates the result: NED over every ordered code pair <= 10%
at 1 and 25 MHz, 5 and 10 fF (the plain gates: about 80%, `reports/energy.md`).

The PRESENT S-box is also built from them: `block/sbox/sec.sed` turns the hand-written
`block/sbox/present_sbox.v` into `build/sbox/present_sbox_sec.v` (each gate on PC_k becomes its
`_sec` variant on DC_k; entry and exit cells stay), which `make check` routes and signs off like
the plain S-box and `make reports` runs on its extraction (truth table, energy, every ordered
input pair; about 45 minutes of ngspice, so not in CI). Its energy per evaluation, its spread over the inputs
and its mutual information stand beside the plain S-box's in `reports/sbox.md` and
`reports/leakage.md`: the spread of the power clocks' energy per evaluation falls from about half
the maximum to about a tenth (0.095 at 40 ns, 0.12 at 1 MHz), and the mean energy more than
doubles (every cycle now empties the residual charge to ground). The instantaneous current is
another matter: the worst single sample of the `_sec` S-box's supply current carries as much
information as the plain S-box's, although each `_sec` gate alone leaks an order of magnitude
less than its plain gate. With every supply in the trace (issue 20: VPWR, which feeds the entry
and exit cells' static parts, was left out before) the noise thresholds at 25 MHz are 6.0e-4 A
(plain) and 7.3e-4 A (`_sec`), VPWR alone 4.1e-4 and 5.2e-4 A: the static entry and exit cells,
the same in both S-boxes, now set the leak (the power clocks alone gave 1.2e-4 and 2.1e-4 A).

## Where things are

| what | where |
|---|---|
| template (grid, tracks, SITE, rails, well/implant edges, pin grid) | `tech/template.tcl` |
| layout procedures: gencell devices, li1 lanes, met1 tracks, pins, frame | `tcl/hp12t.tcl` |
| one cell: layout source and hand-written CDL side by side | `cells/hp12t__<cell>.tcl`, `.cdl` |
| benches: static cells, 2N-2N2P phase proof, Liberty characteriser, arc re-check (each ngspice session one thread: `bench/spiceinit.sh`; the gates' functions for the benches: `bench/model.sh`) | `bench/static.sh`, `bench/phase.sh`, `bench/char.tcl`, `bench/arc.sh` |
| energy per code and code pair, X/X_N balance; the kit gates beside them (`make reports`) | `bench/energy.sh`, `bench/kit_energy.sh` → `reports/energy.md`, `reports/kit_energy.md` |
| an attacker's view: CPA of a 2-bit key addition feeding an AND, plain / `_sec` / kit, on ngspice supply-current traces with Gaussian noise (`make reports`) | `bench/cpa.sh` → `bench/cpa.py` → `reports/cpa.md` (also a section of `reports/leakage.md`) |
| PC frequency sweep 100 kHz-100 MHz with the fit of the paper's energy equation; mutual information per sample under Gaussian noise (adbuf_1, adand2_1, adxor2_1, their `_sec` variants where they exist, the plain and `_sec` S-box); kit nand2_1/xor2_1 beside them (`make reports`) | `bench/sweep.sh` → `bench/sweep_report.py`, `bench/leakage_report.py` (MI: `bench/mi.py`) → `reports/sweep.md`, `reports/leakage.md` (+ PNG) |
| drive of the 2N-2N2P buffers at ss (largest load with >= 95% swing in hold; `make reports`) | `bench/drive.sh` → `reports/drive.md` |
| datasheet of every 2N-2N2P gate (function, pins, area, layout picture, Liberty timing, balance, energy, kit rows) and of the entry and exit cells (pins, area, layout picture, Liberty timing and input capacitance, VPWR energy per flip from `bench/flip_energy.sh`) | `bench/datasheets.tcl` → `reports/datasheets/` (index `README.md`) |
| LEF (cells, SITE), Liberty per corner, Verilog (power pins under `USE_POWER_PINS`), library CDL | `views/lef/`, `views/hp12t_site.lef`, `views/lib/`, `views/hp12t.v`, `views/hp12t.cdl` |
| S-box netlist, truth table, its benches and report; the `_sec` S-box made from it | `block/sbox/present_sbox.v`, `tests/cases/present_sbox.txt`, `bench/sbox_spice.sh`, `bench/kit_sbox.sh`, `reports/sbox.md`; `block/sbox/sec.sed` |
| block flow (OpenROAD, one Tcl file a step), merge, block DRC/LVS scripts | `block/run.tcl` → `floorplan`, `tapcell`, `pdn`, `place`, `route`, `sta`, `write`; `block/merge.py`, `block/drc_magic.tcl`, `block/extract.tcl`, `block/lvs.tcl` |
| checks, planted faults | `tests/` (`tests/cases/` own inputs, e.g. the CI block `tests/cases/ci_block.v`) |
| how the suite counts: the one judge, the list of gates, the runner, the gates on garbage, the verdicts expected, the summary, the list of figures not yet met, the suite's own planted cases, bad input, cited files, the release rule | `tests/judge.sh`, `tests/gates.md`, `tests/check.sh`, `tests/garbled.sh`, `tests/expected.sh`, `tests/summary.sh`, `tests/unmet.txt`, `tests/suite_faults.sh`, `tests/badinput.sh`, `tests/citations.sh`, `tests/release.sh` |
| the kit (`PDK`, default sky130A) and its files, for every script | `bench/kit.sh` |
| reports: sign-off table, phase tables per corner, OpenSTA, CI block, run time | `reports/signoff.md`, `reports/phase_*.md`, `reports/sta_*.md`, `reports/block.md`, `reports/runtime.md` |

Layout scheme: each transistor comes from Magic's sky130 gencell generator and sits in a slot
of three sites (source lane, gate lane, drain lane); nfets share one diffusion edge at the
bottom, pfets one at the top. Every terminal is jogged on li1 to its lane (x = 0.23 + 0.46k);
nets join on met1 tracks (y = 0.17 + 0.34k) chosen by `hp12t::route`, which refuses any
placement that would break li1 or met1 spacing. Pins are declared before routing: a pin whose
terminals share one lane is still run on li1 to a track, and that track's mcon landing is
reserved (no other net's met1 pad or wire over it or beside it), so a router can always drop a
via onto it; each pin is labelled with a rectangle over its longest li1 span. The LEF is
Magic's plain `lef write`: every pin is its whole net on li1 (and met1 where it has a track),
the OBS is the real li1 and met1 of the other nets. Implants and areaid.sc are written from the
template as Magic mask hints; the tap cell alone holds well and substrate ties.

## What `make check` runs, per cell

- Magic `drc(full)` and the kit KLayout deck (`sky130A_mr.drc`, feol/beol/offgrid) = 0 on the
  cell between taps and on an abutment array (mirrored in X, two rows flipped to share a rail).
- netgen LVS of the extracted netlist against the hand-written CDL (unique match); cells without
  devices must extract with no devices and the CDL's ports.
- committed LEF (and the SITE LEF) equal the regenerated ones; `views/hp12t.cdl` equals the
  cells' CDL joined.
- KLayout XOR of diff/poly/li1/met1 against every sky130_fd_sc_hd cell; smallest ratio reported.
- static cells on Magic-extracted netlists with parasitics at tt and ss: inv_1/2/4 and buf_1/2/4 against the
  Verilog model, tie levels under load, decap capacitance; tap continuity in an extracted array.
- 2N-2N2P phase proof (`bench/phase.sh`, tt and ss, one ngspice session each): every
  `hp12t__ad*` gate of the Verilog models, real driver stages on the previous phase, seeded
  0..10 fF loads (drawn once from a seed with mawk, committed in `tests/cases/phase_loads.tsv`), every code and every pair of codes (de Bruijn B(2^n,2): 17 cycles for
  two inputs, 65 for three, 257 for four); logic against the Verilog model, swing >= 95% in hold, low rail <= 10% in hold under a
  10 µA disturbance, residual <= 0.75 V after reset, t_rise/t_fall against the specify delays.
- the same phase proof at the fs, ff (1.95 V, -40 C) and sf (1.8 V, 25 C) corners. The reset
  bound is a verdict of its own per gate and corner (`residual_<corner>`): at ff and sf the plain
  gates' rail that was high keeps about |Vtp|, more than 0.75 V (8 cells at ff, 11 at sf, up to
  0.84 V); those rows are on `tests/unmet.txt`. The lvt cells, adbuf_2/_4 and every `_sec` cell
  pass (the `_sec` cells' residual is 0.000 V at all five corners).
- PC-to-output rise mismatch (issue 9, `trise_tt`): at tt the phase bench also runs a copy of each
  gate with equal 5 fF loads; |tX - tXN| / max, tX the mean PC1-to-X time over the cycles where X
  rises, must be <= 5%. The plain AND/OR-type gates miss it (their rail that repeats starts from
  the residual charge and rises sooner than one that flips; `reports/energy.md` splits the figure
  by history): rows of `tests/unmet.txt`. The `_sec` gates and the buffers and XOR meet it.
- capacitance balance (`tests/balance.tcl`): for every 2N-2N2P gate the extracted capacitance
  of X and X_N (sum of the parasitic netlist's capacitors on each node) within 3%. Every gate's
  build matches them (`hp12t::balance_wiring`: the cell extracts itself and extends the lighter
  rail's own met1 track line over lanes the router left free, by bisection to 1%).
- leak-resistant gates (`tests/energy_sec.sh`): `bench/energy.sh` on every `_sec` gate (tt,
  extracted, fed by `hp12t__adbuf_sec_1` drivers with their DC; the plain gates' figures are in
  `reports/energy.md`);
  FAIL when a `_sec` gate's energy NED over ordered code pairs exceeds 10% at 1 or 25 MHz, 5 or
  10 fF, or its t_rise mismatch (issue 9's figure, X rising against X_N rising) exceeds 5%: with
  both rails empty at every evaluation the rise no longer follows the rail's history (measured
  0.3-2.4%, the plain AND/OR gates 22-25%). Planted fault: adand2_sec_1's DC gates tied to VGND
  in a copy of its netlist (caught by energy_sec).
- no fighting pair on VPWR (`tests/contention.tcl`, every cell, its CDL and its extraction): for
  every 0/1 state of the nets that drive gates, no chain of conducting devices joins VPWR to VGND.
- the exit cell's VPWR energy per flip (`bench/flip_energy.sh`, tt, extracted, A/A_N from a real
  `hp12t__adbuf_1`, 5 fF load): every rising and falling flip <= 50 fJ at 1 MHz and at 25 MHz;
  T = 10 ns..10 µs and the entry cell are reported. Planted fault: the old keeper latch as a copy
  of the cell (`tests/cases/d2s_keeper_latch.cdl`), caught by contention and flip_energy.
- the mutual-information code (`tests/mi_known.py`): two Gaussians at known separations give the
  known 0, 0.4859 and 1 bit and equal a direct integration; four codes with two alike give 1.5 bits.
- device count (`tests/devcount.tcl`): nfets/pfets in CDL, LVS and parasitic netlists equal
  the cost recomputed from the Verilog function (2 per literal + 2N, 2P; a drive-4 cell is it
  all twice in parallel; a `_sec` cell adds 2N discharge nfets, and 2N dummies when the
  function has more than one literal).
- Verilog models compile with `iverilog -gspecify`; a four-phase pipeline test passes.
- Liberty (`bench/char.tcl`, one ngspice session per corner, tt_025C_1v80, ss_100C_1v60 and
  ff_n40C_1v95):
  committed files equal the regenerated ones within the printed precision; one arc per timing
  cell re-simulated by `bench/arc.sh` within 10%; OpenSTA times a four-phase pipeline with
  positive setup and hold slack at T = 40 ns.
- pin access (`tests/pin_access.sh`): OpenROAD's detailed-router pin access on each committed
  cell LEF placed R0 and MY in an N row and MX and R180 in an FS row; a pin without an access
  point fails by cell, orientation and pin name.
- the CI block (`tests/block.sh`): `tests/cases/ci_block.v` uses every row cell in a
  four-phase arrangement; `block/run.tcl` floorplans it at 70% (>= 65% required), places taps
  (`hp12t__tap_1` every 14 µm: the kit's latch-up rules LU.2/LU.3 want every diffusion within
  15 µm of a tap), met1 followpins and met4 straps, places, fills rows with decap and fill cells,
  routes PC0..PC3 (and DC0..DC3 of the `_sec` cells) as ordinary nets (no clock tree) with 0 detailed-route and 0 antenna
  violations, and OpenSTA times it with the four PC clocks (and the DC pulses as clocks) on extracted wire parasitics. The DEF
  is merged with the cells' GDS (KLayout); Magic `drc(full)` and the kit KLayout deck must report
  0; Magic's extraction must match OpenROAD's power-aware Verilog with the hand-written CDL
  (netgen: top and every cell class unique).
- the PRESENT S-box (`block/sbox/present_sbox.v`, hand-written: 4 entry cells on PC0, 48
  2N-2N2P gates on five levels PC1, PC2, PC3, PC0, PC1, 4 exit cells; truth table written into
  `tests/cases/present_sbox.txt`): `tests/sbox.sh` proves the levelling from the netlist (every
  gate's inputs come from one depth, one PC earlier) and runs the netlist on the cells' Verilog
  models in iverilog for all 16 inputs in two orders; `tests/block.sh present_sbox …` places and
  routes it with the block flow and signs off the merged GDS as for the CI block, and
  `tests/sbox.sh routed` runs OpenROAD's power-aware netlist of the routed S-box on the models'
  `USE_POWER_PINS` variant;
  `bench/sbox_spice.sh tt|ss` (one ngspice session per corner) runs the Magic extraction of the
  routed S-box with parasitic C, four trapezoidal PC sources on the pins, all 16 inputs each after
  two different predecessors (5 fF on each output), outputs read at the exit cells against the
  truth table, energy per evaluation from every supply (PC0..PC3, DC0..DC3, VPWR) at 40 ns and, at
  tt, 1 µs (`make reports` reruns it with `SBOX_FULL=1`: also 1 µs at ss, the fastest passing PC
  period, and every ordered pair of inputs for the mutual information); `bench/kit_sbox.sh` gives
  the same S-box synthesised by Yosys into sky130_fd_sc_hd cells (extracted from the kit GDS for
  measurement only) from a 1.8 V supply. `tests/sbox_kit.sh` gates the two at 1 MHz, tt: the
  S-box's energy per evaluation from every supply <= 3 x the kit S-box's (issue 20; measured 326
  against 148 fJ, 2.2 x; the old exit cell alone drew 3.4 pJ a period from VPWR there).
  The `_sec` S-box (`build/sbox/present_sbox_sec.v`, above) goes through the same flow and
  sign-off (`tests/block.sh present_sbox_sec …`); `make reports` runs `SBOX=present_sbox_sec
  bench/sbox_spice.sh tt` on it (DC0..DC3 as `dcpulse`) and assembles `reports/sbox.md`.
- planted faults (damaged copies built under `build/faults`): the exit cell's old keeper latch
  (contention, flip_energy), spacing cut, only contact removed,
  cross-coupled nfet contact on X_N removed (floats in hold), LEF pin moved, a Liberty delay
  halved, a kit cell under a library name, pin labels A and B of adand2_1 swapped (the series
  stack makes the cell asymmetric: LVS), A1 and B1 swapped inside ada21o_1's layout (LVS and the
  phase bench's logic check, which wires a damaged copy by its own port names), a met1 OBS over an input pin (pin access), a routed
  met2 wire of the CI block cut (block LVS), a met1 bar at half the spacing rule in the CI block
  (block DRC, both decks); each must be caught by every check that owns it, for its reason: a
  row per fault and owning check, where the damaged copy must differ from its original (a
  `.mag` compared without its timestamp; the moved LEF pin once rewrote only `DIRECTION`), the
  check must FAIL, and a FAIL must name the figure the damage moves past its limit (a DRC count,
  an LVS match, a low rail, a wrong function, an energy, a delay), not a missing file or number.
  Each fault runs its checks in the damaged copy's own folder.
- what the library owes (`tests/coverage.sh`): every function `../shared/SPEC.md` asks for
  (`tests/cases/spec_functions.txt`) has a cell, and every plain 2N-2N2P gate a `_sec` variant;
  the full adder and nine `_sec` variants are not there yet (rows of `tests/unmet.txt`).
- the suite itself (`tests/suite_faults.sh`, above) and bad input (`tests/badinput.sh`: `PDK=nokit`
  and the corner `nokit` on make and on `bench/phase.sh`, `static.sh`, `arc.sh`, `char.tcl`,
  `sbox_spice.sh`: one line, a non-zero exit, no file).

## Tools (versions this library was built and checked with)

Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, Icarus Verilog 13.0 (iverilog,
vvp), OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69, Tcl 8.6 (tclsh); sky130A (`PDK`) from
`$PDK_ROOT`; the sky130hd tech LEF, routing tracks, RCX rules and KLayout technology from
`$FLOW_HOME/platforms/sky130hd`. Python 3 with NumPy 2.4.6 for the suite and matplotlib 3.11.2
for the plots of `make reports`, pinned in `bench/requirements.txt` and installed from PyPI
into `build/venv`; bash, mawk, GNU coreutils, procps, tar and gzip from Debian. No package substitution was needed.
