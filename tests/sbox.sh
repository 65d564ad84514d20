#!/bin/bash
# S-box netlist checks that need no layout: the levelling proof (tests/sbox_levels.tcl) and the
# netlist on the cells' Verilog models against the truth table (tests/sbox_sim.v, iverilog).
# `tests/sbox.sh routed` simulates instead OpenROAD's power-aware netlist of the routed S-box
# (build/block/present_sbox/present_sbox.pwr.v) on the models' USE_POWER_PINS variant.
# Usage: tests/sbox.sh [NETLIST [TABLE]] | tests/sbox.sh routed -> PASS/FAIL lines.
# Tables in build/sbox/NAME: levels.tsv (tests/sbox_levels.tcl's) and NAME.tsv: the truth table's
# rows, and per order the outputs wrong and the evaluations run ('-' when the simulation did not
# run or printed no figures line), with the first problem it met.
# README (the PRESENT S-box): every gate's inputs from one depth, one PC earlier; all 16 inputs in
# two orders (tests/sbox_sim.v: in order, stride 7) give the truth table of 16 rows.
top=present_sbox   # the S-box's module (tests/sbox_sim.v instantiates it)
table=tests/cases/present_sbox.txt
if [ "${1:-}" = routed ]; then
    net=build/block/present_sbox/present_sbox.pwr.v; name=sbox_routed_model; flags=-DUSE_POWER_PINS
else
    net=${1:-block/sbox/present_sbox.v}; table=${2:-$table}; name=sbox_model; flags=
fi
d=build/sbox/$name; mkdir -p $d   # a folder of its own: make runs both forms at once
rm -f $d/*.tsv; : > $d/$name.log   # no figures of an earlier run
if [ $name = sbox_model ]; then
    tclsh tests/sbox_levels.tcl $net > $d/levels.tsv 2> $d/levels.err
    tests/judge.sh sbox_levels $d/levels.tsv -s $top 'level_errors==0'
fi
rows=$(grep -v '^#' $table 2>/dev/null | awk 'NF == 2' | wc -l); [ -f $table ] || rows=-
grep -v '^#' $table 2>/dev/null | awk 'NF == 2 {print toupper($1), $2}' | sort | awk '{print $2}' > $d/table.memh
if [ ! -f $net ]; then problem="no netlist $net"
elif [ "$rows" != 16 ]; then problem="$table has $rows rows"
elif ! iverilog -gspecify $flags -DTABLE=\"$d/table.memh\" -o $d/$name.vvp tests/sbox_sim.v $net views/hp12t.v > $d/$name.iverilog.log 2>&1; then
    problem="iverilog did not compile ($d/$name.iverilog.log)"
else
    vvp -n $d/$name.vvp > $d/$name.log 2>&1
    problem=$(grep -m1 -E '^ERROR|^sbox_sim wrong' $d/$name.log | sed 's/^sbox_sim wrong: //' | tr '\t' ' ')
fi
awk -v top=$top -v rows=$rows -v problem="${problem:-none}" 'BEGIN {iw = ir = sw = sr = "-"}
    /^sbox_sim in order [0-9]+ wrong of [0-9]+ run, stride-7 [0-9]+ wrong of [0-9]+ run$/ {iw = $4; ir = $7; sw = $10; sr = $13}
    END {printf "top\ttable_rows\tin_order_wrong\tin_order_run\tstride7_wrong\tstride7_run\tproblem\n"
         printf "%s\t%s\t%s\t%s\t%s\t%s\t%s\n", top, rows, iw, ir, sw, sr, problem}' $d/$name.log > $d/$name.tsv
tests/judge.sh $name $d/$name.tsv -s $top 'table_rows==16' 'in_order_wrong==0' 'stride7_wrong==0' 'in_order_run>=16' 'stride7_run>=16'
