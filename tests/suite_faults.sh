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
# planted: drc_empty_output      tests/drc_magic.sh mix with a Magic that prints nothing
# planted: kitxor_no_kit_cells   tests/kitxor.py against a kit GDS that holds no kit cell
# planted: cdl_damaged           tests/cdl.sh on a copy of views/hp12t.cdl with a device removed
# planted: flip_limit_past       bench/flip_energy.sh's gate on a table with an exit flip at 51 fJ (limit 50)
# planted: flip_limit_inside     and the same table at 49 fJ: it passes
# planted: sbox_kit_past         tests/sbox_kit.sh on made-up tables: the S-box at 3.03x the kit's (limit 3x)
# planted: sbox_kit_inside       and at 2.97x: it passes
# planted: release_refused       make release's rule while the unmet list holds a row
# planted: release_packed        and with an empty list: the pack holds every view, GDS, datasheet
top=$PWD; d=$top/build/suite; rm -rf $d; mkdir -p $d
flat() { tr '\n' ' ' <<< "$1" | sed 's/ *$//'; }   # one line, for a regexp over several
# judge NAME WANT TEXT: PASS when TEXT matches the extended regexp WANT
judge() { if grep -qE -- "$2" <<< "$3"; then echo "PASS suite $1: $(grep -m1 -E -- "$2" <<< "$3" | cut -c1-160)"
          else echo "FAIL suite $1: wanted /$2/, got: $(head -3 <<< "$3" | tr '\n' ' ' | cut -c1-300)"; fi; }

tests/check.sh $d/r/dies bash -c 'exit 3'
judge check_dies_silent '^FAIL dies: exited 3' "$(cat $d/r/dies)"
tests/check.sh $d/r/liar bash -c 'echo "PASS liar all good"; exit 1'
judge check_exits_nonzero '^FAIL liar: exited 1' "$(cat $d/r/liar)"

python3 -m venv --without-pip $d/nonumpy > $d/venv.log 2>&1
tests/check.sh $d/r/mi_known $d/nonumpy/bin/python tests/mi_known.py
judge python_without_numpy "^FAIL mi_known: exited 1: .*No module named 'numpy'" "$(cat $d/r/mi_known)"

# the summary, on result files and unmet lists made here (in a tree of its own: it writes build/)
mkdir -p $d/s/res; ln -s $top/tests $top/views $d/s/
echo "PASS drc_magic mix mix=0" > $d/s/res/mix.drc_magic
: > $d/s/res/tap                                   # a check that said nothing
echo "PASS cdl views/hp12t.cdl: equal" > $d/s/res/cdl
echo "FAIL lef hp12t_site: 3 lines differ" > $d/s/res/site.lef
: > $d/s/none.txt
printf 'lef | hp12t_site | equal | 3 lines | a test\ncdl | views/hp12t.cdl | equal | - | a test\nbadinput | make_kit | - | - | a test\n' > $d/s/unmet.txt
out=$(cd $d/s && UNMET=none.txt tests/summary.sh res 0 0 res/mix.drc_magic res/tap 2>&1; echo "exit $?")
judge verdict_missing 'FAIL tap_continuity hp12t__tap_1: not run .* 1 passed, 1 failed exit 1$' "$(flat "$out")"
out=$(cd $d/s && UNMET=unmet.txt tests/summary.sh res 0 0 res/cdl res/site.lef 2>&1; echo "exit $?")
judge unmet_rules 'FAIL cdl views/hp12t.cdl: met: remove the row .*UNMET lef hp12t_site: 3 lines differ .*FAIL badinput make_kit: not run .* 1 passed, 2 failed exit 1$' "$(flat "$out")"

mkdir -p $d/sta; : > $d/sta/none.tcl; cp views/lib/hp12t_tt_025C_1v80.lib $d/sta/
judge sta_no_clocks '^FAIL sta .* on 0 endpoints' "$(CLOCKS=$d/sta/none.tcl STA_REPORT=$d/sta/report.md tests/sta.sh $d/sta/hp12t_tt_025C_1v80.lib)"

# a Magic that prints nothing, first on PATH, in a scratch tree (its logs stay there)
mkdir -p $d/mute/bin $d/mute/tree; printf '#!/bin/sh\nexit 0\n' > $d/mute/bin/magic; chmod +x $d/mute/bin/magic
for e in bench tcl tests; do ln -s $top/$e $d/mute/tree/$e; done
judge drc_empty_output '^FAIL drc_magic mix no count' "$(cd $d/mute/tree && PATH=$d/mute/bin:$PATH tests/drc_magic.sh mix hp12t__inv_1)"

judge kitxor_no_kit_cells '^FAIL kitxor hp12t__inv_1 .*0 kit cells' \
    "$(klayout -b -r tests/kitxor.py -rd kit=$top/build/gds/hp12t__tap_1.gds -rd gds=$top/build/gds -rd cells=hp12t__inv_1 2>&1)"

awk '/^X/ && !done {done = 1; next} {print}' views/hp12t.cdl > $d/hp12t.cdl
judge cdl_damaged '^FAIL cdl views/hp12t.cdl' "$(tests/cdl.sh $d/hp12t.cdl build/views/hp12t.cdl)"

flip() { printf 'cell\tT_ns\tkind\tvpwr_fJ\n'; for T in 40 1000 10000; do for k in rise fall; do
             printf 'hp12t__d2s_1\t%s\t%s\t%s\n' $T $k $([ $T$k = 1000rise ] && echo $1 || echo 30); done; done; }
flip 51 > $d/flip_past.tsv; flip 49 > $d/flip_inside.tsv
judge flip_limit_past '^FAIL flip_energy hp12t__d2s_1: rise 51 fJ > 50 at T = 1000 ns;$' "$(FLIP_TSV=$d/flip_past.tsv bench/flip_energy.sh)"
judge flip_limit_inside '^PASS flip_energy hp12t__d2s_1: every flip <= 50 fJ .* rise 49 fJ at T = 1000 ns' "$(FLIP_TSV=$d/flip_inside.tsv bench/flip_energy.sh)"

sbox() { printf 'T_ns\tpc_fJ\tdc_fJ\tvpwr_fJ\ttotal_fJ\twrong\n40\t300\t0\t50\t350\t0\n1000\t%s\t0\t60\t%s\t0\n' $(($1 - 60)) $1; }
sbox 303 > $d/sbox_past.tsv; sbox 297 > $d/sbox_inside.tsv
printf 'T_ns\tgate_fJ\tdrivers_fJ\twrong\n40\t150\t20\t0\n1000\t100\t20\t0\n' > $d/kit.tsv
judge sbox_kit_past '^FAIL sbox_vs_kit present_sbox: 303 fJ .* 100 fJ .*ratio 3.03 > 3$' "$(tests/sbox_kit.sh $d/sbox_past.tsv $d/kit.tsv)"
judge sbox_kit_inside '^PASS sbox_vs_kit present_sbox: 297 fJ .* 100 fJ .*ratio 2.97 <= 3$' "$(tests/sbox_kit.sh $d/sbox_inside.tsv $d/kit.tsv)"

printf 'x | y | z | w | v\n' > $d/one_row.txt; : > $d/empty.txt
out=$(tests/release.sh 9.9 $d/one_row.txt pack 2>&1; echo "exit $?")
judge release_refused '^release refused: 1 figures not yet met.*exit 1$' "$(flat "$out")"
out=$(RELEASE_DIR=$d/release tests/release.sh 9.9 $d/empty.txt pack 2>&1)
n=$(tar -tzf $d/release/hp12t-9.9.tar.gz 2>/dev/null | grep -cE '/gds/hp12t__.*\.gds$|/views/lib/.*\.lib$|/datasheets/.*\.md$')
judge release_packed "^release hp12t-9.9: .*\($(ls cells/*.tcl | wc -l) cells: views, GDS, datasheets\); $(( $(ls cells/*.tcl | wc -l) + $(ls views/lib/*.lib | wc -l) + $(ls reports/datasheets/*.md | wc -l) )) files$" "$out; $n files"
