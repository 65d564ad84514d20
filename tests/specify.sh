#!/bin/bash
# The Verilog specify delays of the PC-clocked stages are the Liberty's (issue 32): the committed
# views/hp12t.v equals what bench/specify.tcl writes from the committed tt Liberty (which the lib
# gate holds equal to the regenerated one). One PASS/FAIL line from tests/judge.sh on
# build/specify/specify.tsv: diff_lines between the committed and the written file (every line
# that differs, '-' when the generator wrote nothing), stages = the (PC => X) specify lines of
# min:typ:max form in the written file (0 would compare nothing).
# Usage: tests/specify.sh [VERILOG [LIB]]
v=${1:-views/hp12t.v}; lib=${2:-views/lib/hp12t_tt_025C_1v80.lib}
d=build/specify; mkdir -p $d; t=$d/specify.tsv
printf 'file\tdiff_lines\tstages\tliberty\tnote\n' > $t
if tclsh bench/specify.tcl write $lib $v > $d/hp12t.v 2> $d/specify.log && [ -s $d/hp12t.v ]; then
    printf '%s\t%s\t%s\t%s\t%s\n' $v $(diff $v $d/hp12t.v | grep -c '^[<>]') \
        $(grep -cE '\(PC => X\) = \([0-9]+:[0-9]+:[0-9]+, [0-9]+:[0-9]+:[0-9]+\)' $d/hp12t.v) $lib "$d/hp12t.v" >> $t
else
    printf '%s\t-\t-\t%s\t%s\n' $v $lib "bench/specify.tcl wrote nothing: $(head -1 $d/specify.log)" >> $t
fi
tests/judge.sh specify $t -s $v diff_lines==0 'stages>=1'
