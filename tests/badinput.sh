#!/bin/bash
# Bad input stops at once: the made-up kit `nokit` (PDK=nokit) and the made-up corner `nokit`,
# given to make and to every bench that takes a corner, must each give one line, a non-zero
# exit and no file. Each runs in a scratch tree of its own (the sources linked, no build/), so
# "no file" means the tree still has no build/ afterwards.
# Usage: tests/badinput.sh -> one PASS/FAIL line per entry (the "# entry:" lines below)
# entry: make_kit        PDK=nokit make
# entry: make_corner     make CORNERS=nokit
# entry: make_cell       make CELLS=nokit
# entry: phase_kit       PDK=nokit bench/phase.sh tt
# entry: phase_corner    bench/phase.sh nokit
# entry: static_kit      PDK=nokit bench/static.sh tt
# entry: static_corner   bench/static.sh nokit
# entry: arc_kit         PDK=nokit bench/arc.sh tt views/lib/hp12t_tt_025C_1v80.lib
# entry: arc_corner      bench/arc.sh nokit views/lib/hp12t_tt_025C_1v80.lib
# entry: char_kit        PDK=nokit tclsh bench/char.tcl tt build/lib/x.lib
# entry: char_corner     tclsh bench/char.tcl nokit build/lib/x.lib
# entry: sbox_spice_kit  PDK=nokit bench/sbox_spice.sh tt
# entry: sbox_spice_corner bench/sbox_spice.sh nokit
top=$PWD; base=$top/build/badinput; rm -rf $base
# the sub-make must not join the suite's jobserver or print its directory
unset MAKEFLAGS MFLAGS MAKELEVEL
while read -r _ _ name cmd; do
    t=$base/$name; mkdir -p $t
    for e in Makefile bench block cells tcl tech tests views; do ln -s $top/$e $t/$e; done
    out=$(cd $t && eval "$cmd" 2>&1); rc=$?
    n=$(grep -c . <<< "$out")
    if [ $rc != 0 ] && [ "$n" = 1 ] && [ ! -e $t/build ]; then echo "PASS badinput $name: exit $rc, one line: $out"
    else echo "FAIL badinput $name ($cmd): exit $rc, $n lines, $([ -e $t/build ] && echo "wrote $t/build" || echo "wrote nothing"): $(head -3 <<< "$out" | tr '\n' ' ')"; fi
done < <(grep '^# entry:' $0)
