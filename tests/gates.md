# The gates of `make check`

Every verdict of the suite comes from one judge, `tests/judge.sh`: a check measures, writes what
it measured as a table (one row per item, a measurement that was not made written as `-`), and
hands the table and its rules to the judge, which prints one PASS/FAIL line per subject. A value
that is not a finite number, a missing or empty table, a table with a header and no rows, a
missing column, row or subject, or a line that does not parse is a FAIL naming it.

One row per check name (the first word after PASS/FAIL): the figures the judge holds (columns
of the check's table), side and limit, where the limit is written, and the planted cases that
prove the gate (`fault <name>`: `tests/faults.sh`, a damaged copy of a cell, view or block;
`suite <name>`: `tests/suite_faults.sh`, the check or the judge on made-up input). Besides
those, `tests/garbled.sh` (the `garbled` gate, run after all others) runs every gate's own judge
call of the run again on its table removed, emptied and with one judged value garbled to `-nan`;
each must FAIL by name. `tests/summary.sh` fails a verdict of a check that is not listed here.
The judge's own cases (`suite judge_*`) try each kind of input that is not a measurement, each
side of each kind of limit just past and just inside, one row and one subject of many, and the
worst value reported under `<=` and `>=` with the rows in either order.

| check | figures (table columns) | side, limit | limit written in | planted cases |
|---|---|---|---|---|
| `drc_magic` | `errors`: Magic `drc(full)` count per array (between taps, abutment; `mix`) | == 0 | `tests/drc_magic.sh` | fault drc_spacing_cut; suite drc_empty_output, drc_count_missing |
| `drc_klayout` | `items` in the kit deck's report, `rules_run` | items == 0, rules_run >= 1 | `tests/drc_klayout.sh` | fault drc_spacing_cut; suite lyrdb_cut |
| `lvs` | netgen `unique`, `not_match`, `property_errors`, `device_diff`, `net_diff`; cells without devices: `port_mismatch`, `devices` | unique == 1, the others == 0 | `tests/lvs.sh` | fault only_contact_removed, out_b_floats_in_hold, inputs_swapped_asymmetric, ao21_A1_B1_swapped; suite lvs_no_result |
| `lef` | `diff_lines` between committed and regenerated LEF | == 0 | `tests/lef_compare.sh` | fault lef_pin_moved |
| `cdl` | `diff_lines` between `views/hp12t.cdl` and the cells' CDL joined | == 0 | `tests/cdl.sh` | suite cdl_damaged |
| `pin_access` | `no_access`: pins without an access point, per orientation | == 0 | `tests/pin_access.sh` | fault lef_obs_over_input |
| `contention` | `fights`: gate states with a VPWR-VGND path; `states` tried; `devices` | fights == 0, states >= 1, devices >= min_devices | `tests/contention.tcl` | fault exit_latch_fights; suite contention_no_device |
| `kitxor` | `min_ratio` of the XOR against every kit cell, `kit_cells` compared | min_ratio >= 0.10, kit_cells >= 1 | `tests/kitxor.py` (`LIMIT`) | fault kit_cell_copy; suite kitxor_no_kit_cells |
| `tap_continuity` | `vpb_vpwr`, `vnb_vgnd`, `rails_apart` (0/1) | == 1 | `tests/tap_continuity.sh` | — (garbled only) |
| `devcount` | `nfets`, `pfets` per netlist (CDL, LVS, parasitic) | == `want_n`, `want_p` (the cost from the Verilog function) | `tests/devcount.tcl` | — (garbled only) |
| `balance` | `mismatch_pct` of C(X) and C(X_N) | <= 3 | `tests/balance.tcl` (`MAX_MISMATCH_PCT`) | suite balance_negative_caps |
| `lib` | `numbers_off` (beyond 1e-3 relative), `text_off`, `nonfinite`, `compared`, token counts | numbers_off, text_off, nonfinite == 0; compared >= 1; tokens equal | `tests/lib_compare.tcl` (`REL_TOL`) | fault liberty_delay_halved; suite lib_both_empty, lib_both_nan, libval_past_table |
| `mi_known` | `error` of each known and directly integrated MI case | <= `tol` (1e-3 known, 1e-4 direct) | `tests/mi_known.py` | suite python_without_numpy, mi_known_nan |
| `coverage` | `has_cell` (0/1) per function of the spec and per plain gate's `_sec` variant | == 1 | `tests/coverage.sh` | — (rows of `tests/unmet.txt`) |
| `pipeline` | `wrong` vectors, `model_errors`, `ended` (0/1) | wrong, model_errors == 0; ended == 1 | `tests/pipeline.sh` | suite pipeline_vvp_silent |
| `badinput` | `exit_code`, `lines` printed, `wrote` (build/ made) per bad input | exit_code >= 1, lines == 1, wrote == 0 | `tests/badinput.sh` | — (each entry is a planted bad input) |
| `block_route` | `utilisation` (%), `route_violations`, `antenna_violations` | utilisation >= 65, the others == 0 | `tests/block.sh` (`minutil`) | — (garbled only) |
| `block_sta` | `setup_slack`, `hold_slack` (ns), `setup_endpoints`, `hold_endpoints`, `no_liberty` | slacks > 0, endpoints >= 1, no_liberty == 0 | `tests/block.sh` | — (garbled only) |
| `block_drc_magic` | `errors`, `top_read` | errors == 0, top_read == 1 | `tests/block_drc.sh` | fault block_met1_spacing; suite block_drc_no_gds |
| `block_drc_klayout` | `items`, `rules_run`, `top_read` | items == 0, rules_run >= 1, top_read == 1 | `tests/block_drc.sh` | fault block_met1_spacing; suite block_drc_report_cut |
| `block_lvs` | `top_read`, `unique`, `cells`, `cells_not_equivalent` | top_read, unique == 1; cells >= 1; cells_not_equivalent == 0 | `tests/block_lvs.sh` | fault block_wire_cut; suite block_lvs_stale_report |
| `sta` | `setup_slack`, `hold_slack` (ns), `setup_endpoints`, `hold_endpoints` | slacks > 0, endpoints >= 1 | `tests/sta.sh` | suite sta_no_clocks |
| `sbox_levels` | `level_errors` of the S-box netlist | == 0 | `tests/sbox.sh` | — (garbled only) |
| `sbox_model` | `table_rows`, wrong and run vectors in two orders | table_rows == 16, wrong == 0, run >= 16 | `tests/sbox.sh` | suite sbox_nothing_checked |
| `sbox_routed_model` | the same, on the routed netlist | the same | `tests/sbox.sh` | — (garbled only) |
| `static_tt` | `off_rail_V` of each static output per vector; tie `HI_V`, `LO_V`; decap `C_fF` | off_rail <= 0.10 VDD; HI >= 0.95 VDD, LO <= 0.05 VDD; C >= 3 fF | `bench/static.sh` | suite static_missing_zero |
| `static_ss` | the same at ss | the same | `bench/static.sh` | — (garbled only) |
| `static_tt_specify` | `spec_ps` of `views/hp12t.v` against the simulated `sim_ps` | within 10% | `bench/static.sh` (`SPEC_TOL`) | — (garbled only) |
| `phase_tt` | per cycle: `logic_mismatch`, `model_unreset`, `swing`, `low_rail` (fractions of PC); the specify delays against `t_rise_ns`, `t_fall_ns`; the exit cell's `off_rail` per point and its specify | mismatch, unreset == 0; swing >= 0.95; low_rail <= 0.10; specify within 10%; off_rail <= 0.10 | `bench/phase.sh` | fault out_b_floats_in_hold, ao21_A1_B1_swapped; suite phase_loads_awk, phase_no_measurement, phase_load_missing |
| `phase_ss` | the same at ss (no specify) | the same | `bench/phase.sh` | — (garbled only) |
| `phase_ff` | the same at ff | the same | `bench/phase.sh` | — (garbled only) |
| `phase_fs` | the same at fs | the same | `bench/phase.sh` | — (garbled only) |
| `phase_sf` | the same at sf | the same | `bench/phase.sh` | — (garbled only) |
| `residual_tt` | `residual_V` per cycle after reset | <= 0.75 V | `bench/phase.sh` (`RESIDUAL`) | suite phase_load_missing |
| `residual_ss` | the same at ss | the same | `bench/phase.sh` | — (garbled only) |
| `residual_ff` | the same at ff | the same | `bench/phase.sh` | — (rows of `tests/unmet.txt`) |
| `residual_fs` | the same at fs | the same | `bench/phase.sh` | — (garbled only) |
| `residual_sf` | the same at sf | the same | `bench/phase.sh` | — (rows of `tests/unmet.txt`) |
| `trise_tt` | `mismatch` of the mean PC-to-X and PC-to-X_N rise (5 fF each) | <= 0.05 | `bench/phase.sh` (`TRISE_MISMATCH`) | — (rows of `tests/unmet.txt`) |
| `arc_tt` | `sim_ns` of one arc per timing cell against the Liberty's `tab_ns` | within 10%, tab_ns > 0 | `bench/arc.sh` (`TOL`) | fault liberty_delay_halved |
| `arc_ss` | the same at ss | the same | `bench/arc.sh` | — (garbled only) |
| `arc_ff` | the same at ff | the same | `bench/arc.sh` | — (garbled only) |
| `flip_energy` | `vpwr_fJ` of every exit-cell flip at 1 MHz and 25 MHz; `x_wrong`, `others_wrong`, `missing` | vpwr_fJ <= 50; the others == 0 | `bench/flip_energy.sh` (`LIMIT`) | fault exit_latch_fights; suite flip_limit_past (one flip past, the mean inside), flip_limit_inside, flip_dash, flip_minus_nan |
| `energy_sec` | per `_sec` gate and load: `ned_1MHz`, `ned_25MHz`, `trise_mismatch`, `bench_exit`, `missing`, `wrong` | NED <= 0.10, mismatch <= 0.05, the others == 0 | `tests/energy_sec.sh` (`LIMIT`, `TLIMIT`) | fault discharge_disabled; suite energy_sec_stale_table |
| `sbox_spice_tt` | `wrong` outputs of the extracted S-box, `missing` measurements | == 0 | `bench/sbox_spice.sh` | suite sbox_spice_missing_energy |
| `sbox_spice_ss` | the same at ss | the same | `bench/sbox_spice.sh` | — (garbled only) |
| `kit_sbox` | `wrong` outputs of the kit S-box, `missing` measurements | == 0 | `bench/kit_sbox.sh` | suite kit_sbox_negative |
| `sbox_vs_kit` | `total_fJ` per evaluation at 1 MHz against `limit_fJ` (3 x the kit's); `wrong`, `kit_wrong` | total_fJ <= limit_fJ, the others == 0 | `tests/sbox_kit.sh` (`LIMIT`) | suite sbox_kit_past, sbox_kit_inside, sbox_kit_dash, sbox_kit_minus_nan |
| `fault` | per fault and owning check: `copy_differs`, `all_fail`, `for_cause` (0/1) | == 1 | `tests/faults.sh` | suite fault_copy_never_written (copy_differs, for_cause), fault_one_line_passes (all_fail) |
| `suite` | `matched` (0/1) per planted case | == 1 | `tests/suite_faults.sh` | suite check_dies_silent, check_exits_nonzero, verdict_missing, unmet_rules, gate_not_listed, env_cleared, release_refused, release_packed, and the judge's own: judge_table_missing, judge_table_empty, judge_header_only, judge_column_missing, judge_row_missing, judge_line_unparsed, judge_dash, judge_nan, judge_minus_nan, judge_inf, judge_empty_value, judge_limit_not_number, judge_rule_garbled, judge_le_past, judge_le_inside, judge_ge_past, judge_ge_inside, judge_lt_past, judge_gt_past, judge_gt_inside, judge_eq_past, judge_rel_past, judge_rel_inside, judge_one_row_of_many, judge_one_subject_of_many, judge_worst_max, judge_worst_min |
| `citations` | `missing`: files a doc or view cites that are not there | == 0 | `tests/citations.sh` | suite citation_missing (one file of two past, the other inside) |
| `garbled` | per gate: `removed_fails`, `emptied_fails`, `garbled_fails`, `replay_equal` (0/1) | == 1 | `tests/garbled.sh` | suite garbled_gate_not_judged (one gate of two with no judge call); its own table goes through the same cases |

## Gates of `make reports` (not run by `make check`)

| check | figures (table columns) | side, limit | limit written in | planted cases |
|---|---|---|---|---|
| `kit_energy` | `missing`, `wrong` per kit cell (`make reports`, not `make check`) | == 0 | `bench/kit_energy.sh` | — (not in `make check`) |
| `drive` | `swing_pct` of each adiabatic buffer at 5 fF, ss (`make reports`) | >= 95 | `bench/drive.sh` (`SWING`) | suite drive_missing_load |
| `cpa` | the logic of each CPA build's rails (`make reports`) | hp12t: high > 0.9 V, low < 0.9 V; kit: off rail <= 0.18 V | `bench/cpa.py` | — (not in `make check`) |
| `energy` | `missing`, `wrong` of `bench/energy.sh`'s sessions per gate (in `make check` they are `energy_sec`'s `missing`, `wrong`) | == 0 | `bench/energy.sh` | — (not in `make check`) |
