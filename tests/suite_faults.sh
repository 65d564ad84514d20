#!/bin/bash
# The suite's own planted cases: each runs the real check, or the real summary, on something
# made to fail, in a folder of its own under build/suite, and must see it fail by name.
# Usage: tests/suite_faults.sh -> one PASS/FAIL line per case (the "# planted:" lines below)
# planted: check_dies_silent     a check that exits 3 and prints nothing
# planted: check_exits_nonzero   a check that prints PASS and then exits 1
# planted: python_without_numpy  tests/mi_known.py under a Python that has no NumPy
# planted: verdict_missing       a result file without the verdict that tests/expected.sh expects
# planted: unmet_rules           an unmet row's FAIL prints UNMET and is not counted; a row that
#                                passes, or did not run, fails the suite
# planted: sta_no_clocks         tests/sta.sh with no clocks: nothing timed
# planted: block_drc_no_gds      tests/block_drc.sh on a GDS that is not there (Magic counts 0 on an empty cell)
# planted: block_drc_report_cut  tests/block_drc.sh with a KLayout whose report stops after the rules
# planted: block_lvs_stale_report tests/block_lvs.sh with no reference netlist beside an old unique-match report
# planted: sbox_nothing_checked  tests/sbox.sh on an S-box with floating outputs against a truth table of z
# planted: drc_empty_output      tests/drc_magic.sh mix with a Magic that prints nothing
# planted: kitxor_no_kit_cells   tests/kitxor.py against a kit GDS that holds no kit cell
# planted: cdl_damaged           tests/cdl.sh on a copy of views/hp12t.cdl with a device removed
# planted: drc_count_missing     tests/drc_magic.sh with a Magic that counts the array between taps twice, the abutment array never
# planted: lyrdb_cut             tests/drc_klayout.sh with a KLayout that leaves its report cut after the list of rules
# planted: lvs_no_result         tests/lvs.sh with a netgen whose log has no "Final result:" line
# planted: contention_no_device  tests/contention.tcl on adand2_1's extraction with every device removed
# planted: balance_negative_caps tests/balance.tcl on a parasitic netlist whose capacitors are negative
# planted: lib_both_empty        tests/lib_compare.tcl on two empty Liberty files: nothing compared
# planted: lib_both_nan          tests/lib_compare.tcl on two equal Liberty files holding 'nan'
# planted: libval_past_table     tests/libval.tcl asked for a row past the table: no number, exit 1
# planted: mi_known_nan          tests/mi_known.py on an MI code that returns NaN
# planted: pipeline_vvp_silent   tests/pipeline.sh with a vvp that prints nothing
# planted: flip_limit_past       bench/flip_energy.sh's judge call of this run on its table with one flip at 51 fJ
#                                and the others at 30 (limit 50; the mean, which it judged before, is 37)
# planted: flip_limit_inside     and with that flip at 49 fJ: it passes
# planted: flip_dash             and with that flip '-': it fails (it passed before)
# planted: sbox_kit_past         tests/sbox_kit.sh on made-up tables: the S-box at 3.03x the kit's (limit 3x)
# planted: sbox_kit_inside       and at 2.97x: it passes
# planted: flip_minus_nan        and with that flip '-nan': it fails (it passed before)
# planted: sbox_kit_dash         and with the S-box's 1 MHz total '-': it fails (it passed before)
# planted: sbox_kit_minus_nan    and '-nan': it fails (it passed before)
# planted: energy_sec_stale_table tests/energy_sec.sh when bench/energy.sh stops beside an earlier run's table
# planted: kit_sbox_negative     bench/kit_sbox.sh's statistics on all-negative energies (its maximum was 0)
# planted: sbox_spice_missing_energy bench/sbox_spice.sh with one PC energy at 1 MHz not written: no total
# planted: release_refused       make release's rule while the unmet list holds a row
# planted: release_packed        and with an empty list: the pack holds every view, GDS, datasheet
# planted: static_missing_zero   bench/static.sh judging its tt ngspice log without buf_1's output at vector 0 (the model says 0)
# planted: drive_missing_load    bench/drive.sh with a simulator that writes every measurement but adbuf_1's at 5 fF
# planted: phase_loads_awk       bench/phase.sh's loads under gawk as awk equal those under mawk (decks only, ngspice a stub)
# planted: phase_no_measurement  bench/phase.sh with ngspice writing nothing: every expected verdict a FAIL that says so
# planted: phase_load_missing    bench/phase.sh with no row for adbuf_1 in its loads table: its verdicts fail by name
# planted: fault_copy_never_written tests/faults.sh's judgement of a fault whose damaged copy was never written
# planted: env_cleared           a check run with UNMET, FLIP_TSV, EXT, CLOCKS exported by its caller sees none
# planted: fault_one_line_passes and of a fault one of whose owning check's lines is a PASS
# planted: citation_missing      tests/citations.sh on README.md and on views/hp12t.v as it was, citing reports/static.md: one of two fails
# planted: garbled_gate_not_judged tests/garbled.sh on a run where one gate of two made no judge call
# planted: gate_not_listed       a verdict of a check that tests/gates.md does not list fails the summary
# The judge (tests/judge.sh) on made-up tables: each kind of input that is not a measurement
# fails by name, each side of each kind of limit just past (fails) and just inside (passes), one
# row or one subject of many, and the worst value is the greatest (<=) or least (>=) in both orders.
# planted: judge_table_missing   no table
# planted: judge_table_empty     a table of 0 bytes
# planted: judge_header_only     a header and no rows
# planted: judge_column_missing  a rule on a column the header does not name
# planted: judge_row_missing     a subject of -s with no row
# planted: judge_line_unparsed   a line with one field too many, and a line without a subject
# planted: judge_dash            the value '-'
# planted: judge_nan             'nan'
# planted: judge_minus_nan       '-nan'
# planted: judge_inf             'inf'
# planted: judge_empty_value     an empty field
# planted: judge_limit_not_number a limit column holding 'nan'
# planted: judge_rule_garbled    a rule that is not COL OP LIMIT
# planted: judge_le_past         <= 50 on 50.01: FAIL
# planted: judge_le_inside       <= 50 on 50 and 49.99: PASS
# planted: judge_ge_past         >= 95 on 94.99: FAIL
# planted: judge_ge_inside       >= 95 on 95: PASS
# planted: judge_lt_past         < 0.1 on 0.1: FAIL
# planted: judge_gt_past         > 0 on 0: FAIL
# planted: judge_gt_inside       > 0 on 1e-9: PASS
# planted: judge_eq_past         == 0 on 1 and on -1: FAIL
# planted: judge_rel_past        ~ 10% on 11.01 against 10, and on 8.99: FAIL
# planted: judge_rel_inside      ~ 10% on 11 and on 9.0: PASS
# planted: judge_one_row_of_many one row of a subject's five past the limit
# planted: judge_one_subject_of_many one subject of three past the limit: one FAIL, two PASS
# planted: judge_worst_max       <= reports the greatest value, rows in either order
# planted: judge_worst_min       >= reports the least value, rows in either order
top=$PWD; d=$top/build/suite; rm -rf $d; mkdir -p $d
rec=${JUDGE_REC:-}; unset JUDGE_REC           # the planted runs' tables are not the suite's gates
flat() { tr '\n' ' ' <<< "$1" | sed 's/ *$//'; }   # one line, for a regexp over several
# expect NAME WANT TEXT: a row of the suite's table: 1 when TEXT matches the extended regexp WANT
tab=$d/suite.tsv; printf 'case\tmatched\tgot\n' > $tab
expect() { printf '%s\t%s\t%s\n' "$1" $(grep -qE -- "$2" <<< "$3" && echo 1 || echo 0) "$(head -3 <<< "$3" | tr '\n\t' '  ' | cut -c1-300)" >> $tab; }
# jcase NAME TABLE WANT ARG...: the judge on TABLE (printf text, tabs as \t) with ARGs
jcase() { local n=$1 t=$2 w=$3; shift 3; printf "$t" > $d/$n.tsv
          expect $n "$w" "$(flat "$(tests/judge.sh chk $d/$n.tsv "$@")")"; }

tests/check.sh $d/r/dies bash -c 'exit 3'
expect check_dies_silent '^FAIL dies: exited 3' "$(cat $d/r/dies)"
tests/check.sh $d/r/liar bash -c 'echo "PASS liar all good"; exit 1'
expect check_exits_nonzero '^FAIL liar: exited 1' "$(cat $d/r/liar)"

python3 -m venv --without-pip $d/nonumpy > $d/venv.log 2>&1
tests/check.sh $d/r/mi_known $d/nonumpy/bin/python tests/mi_known.py
expect python_without_numpy "^FAIL mi_known: exited 1: .*No module named 'numpy'" "$(cat $d/r/mi_known)"

# the summary, on result files and unmet lists made here (in a tree of its own: it writes build/)
mkdir -p $d/s/res; ln -s $top/tests $top/views $d/s/
echo "PASS drc_magic mix mix=0" > $d/s/res/mix.drc_magic
: > $d/s/res/tap                                   # a check that said nothing
echo "PASS cdl views/hp12t.cdl: equal" > $d/s/res/cdl
echo "FAIL lef hp12t_site: 3 lines differ" > $d/s/res/site.lef
: > $d/s/none.txt
printf 'lef | hp12t_site | equal | 3 lines | a test\ncdl | views/hp12t.cdl | equal | - | a test\nbadinput | make_kit | - | - | a test\n' > $d/s/unmet.txt
out=$(cd $d/s && tests/summary.sh res 0 0 none.txt full res/mix.drc_magic res/tap 2>&1; echo "exit $?")
expect verdict_missing 'FAIL tap_continuity hp12t__tap_1: not run .* 1 passed, 1 failed exit 1$' "$(flat "$out")"
out=$(cd $d/s && tests/summary.sh res 0 0 unmet.txt full res/cdl res/site.lef 2>&1; echo "exit $?")
expect unmet_rules 'FAIL cdl views/hp12t.cdl: met: remove the row .*UNMET lef hp12t_site: 3 lines differ .*FAIL badinput make_kit: not run .* 1 passed, 2 failed exit 1$' "$(flat "$out")"

mkdir -p $d/sta; : > $d/sta/none.tcl; cp views/lib/hp12t_tt_025C_1v80.lib $d/sta/
expect sta_no_clocks '^FAIL sta hp12t_tt_025C_1v80.lib: .*setup_endpoints 0 < 1.*hold_endpoints 0 < 1' "$(CLOCKS=$d/sta/none.tcl STA_REPORT=$d/sta/report.md tests/sta.sh $d/sta/hp12t_tt_025C_1v80.lib)"

# block DRC on a GDS that is not there: Magic makes an empty top cell and counts 0 on it
mkdir -p $d/blk_nogds
expect block_drc_no_gds '^FAIL block_drc_magic ci_block: .*top_read 0 != 1' "$(tests/block_drc.sh $d/blk_nogds/ci_block.gds ci_block | grep block_drc_magic)"
# block DRC with a KLayout that stops writing its report after the rules (no items, no end)
mkdir -p $d/blk_cut/bin; cp build/gds/hp12t__inv_1.gds $d/blk_cut/
ln -s $top/tests/cases/a_klayout_cut_report.sh $d/blk_cut/bin/klayout; real=$(command -v klayout)
expect block_drc_report_cut '^FAIL block_drc_klayout hp12t__inv_1: items is "-"' \
    "$(PATH=$d/blk_cut/bin:$PATH REAL_KLAYOUT=$real tests/block_drc.sh $d/blk_cut/hp12t__inv_1.gds hp12t__inv_1 | grep block_drc_klayout)"
# block LVS with no REF netlist beside a unique-match report of an earlier run: netgen stops
mkdir -p $d/blk_stale; cp build/gds/hp12t__inv_1.gds $d/blk_stale/; cp tests/cases/c_lvs_stale.rpt $d/blk_stale/hp12t__inv_1.lvs.rpt
expect block_lvs_stale_report '^FAIL block_lvs hp12t__inv_1: .*unique is "-"' "$(tests/block_lvs.sh $d/blk_stale/hp12t__inv_1.gds hp12t__inv_1 $d/blk_stale/none.pwr.v)"
# the S-box simulation with floating outputs against a truth table of z: no value is checked
mkdir -p $d/sbox; for e in tests views block; do ln -s $top/$e $d/sbox/$e; done
expect sbox_nothing_checked '^FAIL sbox_model present_sbox: .*in_order_run 0 < 16.*stride7_run 0 < 16' \
    "$(cd $d/sbox && tests/sbox.sh tests/cases/c_sbox_open.v tests/cases/c_sbox_z.txt | grep sbox_model)"

# a Magic that prints nothing, first on PATH, in a scratch tree (its logs stay there)
mkdir -p $d/mute/bin $d/mute/tree; printf '#!/bin/sh\nexit 0\n' > $d/mute/bin/magic; chmod +x $d/mute/bin/magic
for e in bench tcl tests; do ln -s $top/$e $d/mute/tree/$e; done
expect drc_empty_output '^FAIL drc_magic mix: errors is "-", not a number at array=mix;$' "$(cd $d/mute/tree && PATH=$d/mute/bin:$PATH tests/drc_magic.sh mix hp12t__inv_1)"
# a Magic that counts the array between taps twice and the abutment array not at all
mkdir -p $d/dup/bin; printf '#!/bin/sh\necho "magic_drc tb_$CELLS 0"\necho "magic_drc tb_$CELLS 0"\n' > $d/dup/bin/magic; chmod +x $d/dup/bin/magic
expect drc_count_missing '^FAIL drc_magic hp12t__inv_1: errors is "-", not a number at array=ab_hp12t__inv_1;$' \
    "$(PATH=$d/dup/bin:$PATH tests/drc_magic.sh hp12t__inv_1 $d/dup)"
# a KLayout that leaves the DRC report cut after its list of rules (tests/cases/a_klayout_cut_report.sh)
mkdir -p $d/cut/bin; ln -s $top/tests/cases/a_klayout_cut_report.sh $d/cut/bin/klayout; cp build/gds/hp12t__{inv_1,tap_1}.gds $d/cut/
expect lyrdb_cut '^FAIL drc_klayout hp12t__inv_1: items is "-", not a number .*incomplete \(no </report-database>\)' \
    "$(REAL_KLAYOUT=$(command -v klayout) PATH=$d/cut/bin:$PATH tests/drc_klayout.sh hp12t__inv_1 $d/cut)"
# a netgen whose log has no "Final result:" line (tests/cases/a_netgen_no_result.sh)
mkdir -p $d/nores/bin; ln -s $top/tests/cases/a_netgen_no_result.sh $d/nores/bin/netgen; cp build/ext/hp12t__inv_1.lvs.spice $d/nores/
expect lvs_no_result '^FAIL lvs hp12t__inv_1: unique is "-", not a number at result=no final result in the log' \
    "$(REAL_NETGEN=$(command -v netgen) PATH=$d/nores/bin:$PATH tests/lvs.sh hp12t__inv_1 $d/nores/hp12t__inv_1.lvs.spice)"

expect kitxor_no_kit_cells '^FAIL kitxor hp12t__inv_1: min_ratio is "-", not a number at nearest=none; kit_cells 0 < 1' \
    "$(klayout -b -r tests/kitxor.py -rd kit=$top/build/gds/hp12t__tap_1.gds -rd gds=$top/build/gds -rd cells=hp12t__inv_1 -rd out=$d/kitxor 2>&1)"

awk '/^X/ && !done {done = 1; next} {print}' views/hp12t.cdl > $d/hp12t.cdl
expect cdl_damaged '^FAIL cdl views/hp12t.cdl: diff_lines 1 != 0' "$(tests/cdl.sh $d/hp12t.cdl build/views/hp12t.cdl)"

# replay CHECK COL BASE FIRST: the judge call CHECK made in this run (its arguments and table,
# kept in build/res/*.d) on a copy of its table with every COL set to BASE and the first row's to
# FIRST: the gate's own rules at its edge
replay() {
    local a= sel; for a in build/res/*.d/*.args; do [ "$(head -1 $a)" = $1 ] && break; a=; done
    [ -n "$a" ] || { echo "no judge call of $1 kept in build/res"; return; }
    mapfile -t sel < <(tail -n +3 $a)
    awk -F'\t' -v OFS='\t' -v c=$2 -v b=$3 -v f=$4 'NR == 1 {for (i = 1; i <= NF; i++) if ($i == c) k = i}
        NR > 1 && k {$k = (NR == 2) ? f : b} {print}' ${a%.args}.tsv > $d/replay_$1.tsv
    tests/judge.sh $1 $d/replay_$1.tsv "${sel[@]}"
}
# every flip judged, not the mean: one flip at 51 fJ among flips at 30 (their mean is below 50)
expect flip_limit_past '^FAIL flip_energy hp12t__d2s_1: vpwr_fJ 51 > 50 ' "$(replay flip_energy vpwr_fJ 30 51)"
expect flip_limit_inside '^PASS flip_energy hp12t__d2s_1: vpwr_fJ max 49 <= 50 ' "$(replay flip_energy vpwr_fJ 30 49)"
expect flip_dash '^FAIL flip_energy hp12t__d2s_1: vpwr_fJ is "-", not a number' "$(replay flip_energy vpwr_fJ 30 -)"
expect flip_minus_nan '^FAIL flip_energy hp12t__d2s_1: vpwr_fJ is "-nan", not a number' "$(replay flip_energy vpwr_fJ 30 -nan)"

sbox() { printf 'T_ns\tpc_fJ\tdc_fJ\tvpwr_fJ\ttotal_fJ\twrong\n40\t300\t0\t50\t350\t0\n1000\t%s\t0\t60\t%s\t0\n' $(($1 - 60)) $1; }
sbox 303 > $d/sbox_past.tsv; sbox 297 > $d/sbox_inside.tsv
printf 'T_ns\tgate_fJ\tdrivers_fJ\twrong\n40\t150\t20\t0\n1000\t100\t20\t0\n' > $d/kit.tsv
expect sbox_kit_past '^FAIL sbox_vs_kit present_sbox: total_fJ 303 > limit_fJ 300 .*ratio=3.03;$' "$(tests/sbox_kit.sh $d/sbox_past.tsv $d/kit.tsv)"
expect sbox_kit_inside '^PASS sbox_vs_kit present_sbox: total_fJ max 297 <= limit_fJ .*ratio=2.97' "$(tests/sbox_kit.sh $d/sbox_inside.tsv $d/kit.tsv)"
sed 's/\t237\t0\t60\t297\t/\t-\t0\t60\t-\t/' $d/sbox_inside.tsv > $d/sbox_dash.tsv; sed 's/\t297\t/\t-nan\t/' $d/sbox_inside.tsv > $d/sbox_nan.tsv
expect sbox_kit_dash '^FAIL sbox_vs_kit present_sbox: total_fJ is "-", not a number' "$(tests/sbox_kit.sh $d/sbox_dash.tsv $d/kit.tsv)"
expect sbox_kit_minus_nan '^FAIL sbox_vs_kit present_sbox: total_fJ is "-nan", not a number' "$(tests/sbox_kit.sh $d/sbox_nan.tsv $d/kit.tsv)"
# energy_sec after bench/energy.sh stopped (a kit not there) beside an earlier run's table
mkdir -p $d/esec; cp tests/cases/f_energy_stale.tsv $d/esec/energy.tsv
expect energy_sec_stale_table '^FAIL energy_sec hp12t__adbuf_sec_1: bench_exit 2 != 0 at load_fF=5 ' "$(PDK=nokit ENERGY_DIR=$d/esec tests/energy_sec.sh adbuf_sec_1 2>/dev/null)"
# the kit S-box's statistics on energies that are all negative: the maximum is the greatest of them
expect kit_sbox_negative '^-3 -1 -2 -2\.0000 -0\.4082$' "$(. bench/kit_sbox.sh; printf '%s\n' -1e-15 -2e-15 -3e-15 | energy_stats)"
# a missing S-box energy: bench/sbox_spice.sh in a scratch tree, ngspice standing in with this
# run's log less one PC energy at 1 MHz
mkdir -p $d/nomeas/bin $d/nomeas/tree/build
sed '/^e1000_5_2 /d' build/bench/sbox_tt/ngspice.log > $d/nomeas/ngspice.log
printf '#!/bin/sh\ncat %s\n' $d/nomeas/ngspice.log > $d/nomeas/bin/ngspice; chmod +x $d/nomeas/bin/ngspice
for e in bench tests; do ln -s $top/$e $d/nomeas/tree/$e; done; ln -s $top/build/block $d/nomeas/tree/build/block
expect sbox_spice_missing_energy '^FAIL sbox_spice_tt present_sbox: missing 1 != 0 at T_ns=1000 .*total_fJ=- ' "$(cd $d/nomeas/tree && PATH=$d/nomeas/bin:$PATH bench/sbox_spice.sh tt 2>/dev/null)"

printf 'x | y | z | w | v\n' > $d/one_row.txt; : > $d/empty.txt
out=$(tests/release.sh 9.9 $d/one_row.txt pack 2>&1; echo "exit $?")
expect release_refused '^release refused: 1 figures not yet met.*exit 1$' "$(flat "$out")"
out=$(RELEASE_DIR=$d/release tests/release.sh 9.9 $d/empty.txt pack 2>&1)
n=$(tar -tzf $d/release/hp12t-9.9.tar.gz 2>/dev/null | grep -cE '/gds/hp12t__.*\.gds$|/views/lib/.*\.lib$|/datasheets/.*\.md$')
expect release_packed "^release hp12t-9.9: .*\($(ls cells/*.tcl | wc -l) cells: views, GDS, datasheets\); $(( $(ls cells/*.tcl | wc -l) + $(ls views/lib/*.lib | wc -l) + $(ls reports/datasheets/*.md | wc -l) )) files$" "$out; $n files"

# netlist checks on what is not a netlist or not a number (Tcl and Python checks)
PY=$top/build/venv/bin/python
mkdir -p $d/nodev; awk '!/^X/' build/ext/hp12t__adand2_1.lvs.spice > $d/nodev/hp12t__adand2_1.lvs.spice
expect contention_no_device '^FAIL contention hp12t__adand2_1: devices 0 < min_devices 1' \
    "$(tclsh tests/contention.tcl $d/nodev/hp12t__adand2_1.lvs.spice hp12t__adand2_1)"
mkdir -p $d/bal/tree/build/ext; ln -s $top/tcl $top/tests $d/bal/tree/
printf '.subckt hp12t__b_neg X X_N VGND\nC1 X VGND -1f\nC2 X_N VGND -1f\n.ends\n' > $d/bal/tree/build/ext/hp12t__b_neg.pex.spice
expect balance_negative_caps '^FAIL balance hp12t__b_neg: mismatch_pct is "-"' "$(cd $d/bal/tree && tclsh tests/balance.tcl hp12t__b_neg)"
mkdir -p $d/lib; : > $d/lib/empty.lib
expect lib_both_empty '^FAIL lib empty.lib: compared 0 < 1' "$(tclsh tests/lib_compare.tcl $d/lib/empty.lib $d/lib/empty.lib)"
sed 's/0\.8216/nan/' views/lib/hp12t_tt_025C_1v80.lib > $d/lib/hp12t_tt_025C_1v80.lib
expect lib_both_nan '^FAIL lib hp12t_tt_025C_1v80.lib: nonfinite [1-9]' \
    "$(tclsh tests/lib_compare.tcl $d/lib/hp12t_tt_025C_1v80.lib $d/lib/hp12t_tt_025C_1v80.lib)"
expect libval_past_table '^no number at row 9, column 1 .* exit 1$' \
    "$(flat "$(tclsh tests/libval.tcl views/lib/hp12t_tt_025C_1v80.lib hp12t__adand2_1 X PC cell_rise 9 1 2>&1; echo "exit $?")")"
mkdir -p $d/minan/tests $d/minan/bench; cp tests/mi_known.py tests/judge.sh $d/minan/tests/; cp tests/cases/b_mi_nan.py $d/minan/bench/mi.py
expect mi_known_nan '^FAIL mi_known bench/mi.py: error is "nan"' "$(cd $d/minan && $PY tests/mi_known.py 2>&1)"
mkdir -p $d/mutevvp/bin $d/mutevvp/tree; printf '#!/bin/sh\nexit 0\n' > $d/mutevvp/bin/vvp; chmod +x $d/mutevvp/bin/vvp
ln -s $top/tests $top/views $d/mutevvp/tree/
expect pipeline_vvp_silent '^FAIL pipeline tests/pipeline.v: ended 0 != 1' "$(cd $d/mutevvp/tree && PATH=$d/mutevvp/bin:$PATH tests/pipeline.sh)"

# the static and drive benches on measurements the simulator did not write
mkdir -p $d/static; cp tests/cases/e_static_tt_ngspice_log.txt $d/static/ngspice.log
expect static_missing_zero '^FAIL static_tt logic: off_rail_V is "-", not a number at cell=buf_1 k=0 model=0 v_V=-;' "$(bench/static.sh tt $d/static)"
mkdir -p $d/drive/bin $d/drive/tree; for e in bench tests views; do ln -s $top/$e $d/drive/tree/$e; done
printf '#!/bin/sh\nawk '\''$1 == "meas" && $3 != "h_adbuf_1_1_3" {print $3 " = 1.6"}'\'' "$2"\n' > $d/drive/bin/ngspice; chmod +x $d/drive/bin/ngspice
expect drive_missing_load '^FAIL drive hp12t__adbuf_1: swing_pct is "-", not a number at load_fF=5.0' "$(cd $d/drive/tree && PATH=$d/drive/bin:$PATH bench/drive.sh)"

# bench/phase.sh's decks under mawk and under gawk as awk (ngspice a stub), each in a tree of its own
for a in mawk gawk; do
    mkdir -p $d/awk_$a/bin $d/awk_$a/tree/build; ln -s $(command -v $a) $d/awk_$a/bin/awk
    printf '#!/bin/sh\nexit 0\n' > $d/awk_$a/bin/ngspice; chmod +x $d/awk_$a/bin/ngspice
    for e in bench tests views; do ln -s $top/$e $d/awk_$a/tree/$e; done; ln -s $top/build/ext $d/awk_$a/tree/build/ext
    (cd $d/awk_$a/tree && PATH=$d/awk_$a/bin:$PATH bench/phase.sh tt > $d/awk_$a/out 2>&1)
done
caps() { cat $d/awk_$1/tree/build/bench/phase_tt/g*.cir | grep '^C_x'; }
expect phase_loads_awk '^equal [1-9][0-9]* loads$' "$([ "$(caps mawk)" = "$(caps gawk)" ] && echo equal || echo differ) $(caps gawk | wc -l) loads"
# that run's verdicts, ngspice having written nothing: every verdict tests/expected.sh wants, a FAIL that says so
ids=$(tests/expected.sh phase_tt | cut -f2 | sort); got=$(grep '^FAIL .*ngspice produced no measurements' $d/awk_mawk/out | cut -d' ' -f2,3 | tr -d : | sort)
expect phase_no_measurement '^equal$' "$([ -n "$ids" ] && [ "$ids" = "$got" ] && ! grep -q '^PASS' $d/awk_mawk/out && echo equal || echo "differ: $(head -2 $d/awk_mawk/out)")"
# and with a loads table that has no row for adbuf_1 (ngspice the stub above)
mkdir -p $d/noload/build $d/noload/tests/cases; ln -s $top/build/ext $d/noload/build/ext
for e in bench views tests/judge.sh; do ln -s $top/$e $d/noload/$e; done
grep -vP '^hp12t__adbuf_1\t' tests/cases/phase_loads.tsv > $d/noload/tests/cases/phase_loads.tsv
expect phase_load_missing '^FAIL phase_tt hp12t__adbuf_1: .*no load in tests/cases/phase_loads.tsv.* FAIL residual_tt hp12t__adbuf_1: .*no load in ' \
    "$(flat "$(cd $d/noload && PATH=$d/awk_mawk/bin:$PATH bench/phase.sh tt hp12t__adbuf_1 $top/build/ext/hp12t__adbuf_1.pex.spice 2>&1)")"

# tests/faults.sh's judgement of a fault whose damaged copy was never written: tests/lvs.sh then
# fails on a missing netlist, which is no catch (it counted as one before)
out=$(. tests/faults.sh; tab=$d/owned.tsv; printf 'fault\tcheck\tcopy_differs\tall_fail\tfor_cause\tfirst\n' > $tab
      owned never_written lvs "$LVS_CAUSE" build/mag/hp12t__inv_1.mag $d/none/hp12t__inv_1.mag "$(tests/lvs.sh hp12t__inv_1 $d/none/hp12t__inv_1.lvs.spice)"
      owned one_check_passes drc_magic errors views/hp12t.v views/hp12t.cdl "FAIL drc_magic x: errors 3 != 0
PASS drc_magic x: errors == 0"
      tests/judge.sh fault $tab 'copy_differs==1' 'all_fail==1' 'for_cause==1')
expect fault_copy_never_written '^FAIL fault never_written: copy_differs 0 != 1 .*for_cause 0 != 1' "$out"
# and of a fault one of whose owning check's lines is a PASS (all_fail alone misses)
expect fault_one_line_passes '^FAIL fault one_check_passes: all_fail 0 != 1 at check=drc_magic first=FAIL drc_magic x: errors 3 != 0;$' "$out"

# the environment: a check sees only what tests/check.sh keeps, whatever its caller exported
UNMET=/x FLIP_TSV=/x EXT=/x CLOCKS=/x tests/check.sh $d/r/env bash -c 'for v in UNMET FLIP_TSV EXT CLOCKS; do [ -z "${!v+x}" ] || echo "FAIL env $v: set to ${!v}"; done; echo "PASS env none"'
expect env_cleared '^PASS env none$' "$(grep -v '^#' $d/r/env)"
sed '2s|(.*)|(reports/static.md)|' views/hp12t.v > $d/hp12t_cites_static.v
expect citation_missing "PASS citations README.md: missing == 0 .* FAIL citations $d/hp12t_cites_static.v: missing 1 != 0" \
    "$(flat "$(tests/citations.sh README.md $d/hp12t_cites_static.v)")"
# garbled.sh on a run where one gate of two made no judge call (a tree whose gates.md lists two)
mkdir -p $d/gr/tree/tests $d/gr/res; for e in judge.sh garbled.sh check.sh; do ln -s $top/tests/$e $d/gr/tree/tests/$e; done
printf '| check |\n|---|\n| `cdl` |\n| `lef` |\n| `garbled` |\n' > $d/gr/tree/tests/gates.md
printf 'cdl\tdiff_lines\nviews/hp12t.cdl\t0\n' > $d/gr/cdl.tsv
(cd $d/gr/tree && tests/check.sh $d/gr/res/cdl tests/judge.sh cdl $d/gr/cdl.tsv -s views/hp12t.cdl 'diff_lines==0')
expect garbled_gate_not_judged '^PASS garbled cdl: .* FAIL garbled lef: removed_fails is "-", not a number.* PASS garbled garbled: ' \
    "$(flat "$(cd $d/gr/tree && tests/garbled.sh $d/gr/res)")"
echo "FAIL notagate x: a verdict of a check no one listed" > $d/s/res/mix.drc_magic
out=$(cd $d/s && tests/summary.sh res 0 0 none.txt full res/mix.drc_magic 2>&1; echo "exit $?")
expect gate_not_listed 'FAIL notagate x: notagate is not a gate of tests/gates.md .* exit 1$' "$(flat "$out")"

# the judge on made-up tables
H='s\tv\n'
expect judge_table_missing '^FAIL chk x: .*none.tsv missing' "$(tests/judge.sh chk $d/none.tsv -s x 'v<=1')"
jcase judge_table_empty '' '^FAIL chk x: .* is empty' -s x 'v<=1'
jcase judge_header_only "$H" '^FAIL chk x: .* a header and no rows' -s x 'v<=1'
jcase judge_column_missing "${H}x\t1\n" '^FAIL chk x: .* no column w ' -s x 'w<=1'
jcase judge_row_missing "${H}x\t1\n" '^PASS chk x: .* FAIL chk y: no row in ' -s "x y" 'v<=1'
jcase judge_line_unparsed "${H}x\t1\t2\n\t1\n" '^FAIL chk: .* line 3 has no subject.* FAIL chk x: line 2 has 3 fields' 'v<=1'
jcase judge_dash "${H}x\t-\n" '^FAIL chk x: v is "-", not a number' 'v<=1'
jcase judge_nan "${H}x\tnan\n" '^FAIL chk x: v is "nan", not a number' 'v<=1'
jcase judge_minus_nan "${H}x\t-nan\n" '^FAIL chk x: v is "-nan", not a number' 'v<=1'
jcase judge_inf "${H}x\tinf\n" '^FAIL chk x: v is "inf", not a number' 'v>=1'
jcase judge_empty_value "${H}x\t\n" '^FAIL chk x: v is "", not a number' 'v<=1'
jcase judge_limit_not_number 's\tv\tl\nx\t1\tnan\n' '^FAIL chk x: l is "nan", not a number' 'v<=l'
jcase judge_rule_garbled "${H}x\t1\n" '^FAIL chk x: rule "v=<1"' -s x 'v=<1'
jcase judge_le_past "${H}x\t50.01\n" '^FAIL chk x: v 50.01 > 50;$' 'v<=50'
jcase judge_le_inside "${H}x\t50\nx\t49.99\n" '^PASS chk x: v max 50 <= 50 \(2 rows\)$' 'v<=50'
jcase judge_ge_past "${H}x\t94.99\n" '^FAIL chk x: v 94.99 < 95;$' 'v>=95'
jcase judge_ge_inside "${H}x\t95\n" '^PASS chk x: v min 95 >= 95 ' 'v>=95'
jcase judge_lt_past "${H}x\t0.1\n" '^FAIL chk x: v 0.1 >= 0.1;$' 'v<0.1'
jcase judge_gt_past "${H}x\t0\n" '^FAIL chk x: v 0 <= 0;$' 'v>0'
jcase judge_gt_inside "${H}x\t1e-9\n" '^PASS chk x: v min 1e-9 > 0 ' 'v>0'
jcase judge_eq_past "${H}x\t1\ny\t-1\nz\t0\n" '^FAIL chk x: v 1 != 0; FAIL chk y: v -1 != 0; PASS chk z' 'v==0'
jcase judge_rel_past 's\tv\tr\nx\t11.01\t10\ny\t8.99\t10\n' '^FAIL chk x: v 11.01 off r 10 by 0.101 > 0.1; FAIL chk y: v 8.99 off r 10 by 0.101 > 0.1;$' 'v~r:0.1'
jcase judge_rel_inside 's\tv\tr\nx\t11\t10\nx\t9.0\t10\n' '^PASS chk x: v within 0.1 of r, worst 0.1 ' 'v~r:0.1'
jcase judge_one_row_of_many 's\tv\tk\nx\t1\t1\nx\t2\t2\nx\t7\t3\nx\t1\t4\nx\t0\t5\n' '^FAIL chk x: v 7 > 5 at k=3;$' 'v<=5'
jcase judge_one_subject_of_many "${H}x\t1\ny\t6\nz\t2\n" '^PASS chk x: .* FAIL chk y: v 6 > 5; PASS chk z: ' 'v<=5'
printf "${H}x\t1\nx\t3\n" > $d/up.tsv; printf "${H}x\t3\nx\t1\n" > $d/down.tsv
expect judge_worst_max '^PASS chk x: v max 3 <= 5 \(2 rows\) PASS chk x: v max 3 <= 5 \(2 rows\)$' \
    "$(flat "$(tests/judge.sh chk $d/up.tsv 'v<=5'; tests/judge.sh chk $d/down.tsv 'v<=5')")"
expect judge_worst_min '^PASS chk x: v min 1 >= 0 \(2 rows\) PASS chk x: v min 1 >= 0 \(2 rows\)$' \
    "$(flat "$(tests/judge.sh chk $d/up.tsv 'v>=0'; tests/judge.sh chk $d/down.tsv 'v>=0')")"

# the suite's verdicts: every planted case of the list above, matched
JUDGE_REC=$rec tests/judge.sh suite $tab -s "$(awk '/^# planted:/ {print $3}' $0 | xargs)" 'matched==1'
