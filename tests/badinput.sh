#!/bin/bash
# Bad input stops at once: the made-up kit `nokit` (PDK=nokit) and the made-up corner `nokit`,
# given to make and to every bench that takes a corner, must each give one line, a non-zero
# exit and no file. Each runs in a scratch tree of its own (the sources linked, no build/), so
# "no file" means the tree still has no build/ afterwards.
# Usage: tests/badinput.sh -> one PASS/FAIL line per entry (the "# entry:" lines below), from
# tests/judge.sh on build/badinput/badinput.tsv: each entry's exit code, the lines it printed,
# wrote (1 when its tree has a build/ afterwards), and its command and first lines as printed.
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
top=$PWD; base=$top/build/badinput; rm -rf $base; mkdir -p $base; t=$base/badinput.tsv
# the sub-make must not join the suite's jobserver or print its directory
unset MAKEFLAGS MFLAGS MAKELEVEL
printf 'entry\texit_code\tlines\twrote\tcommand\toutput\n' > $t
while read -r _ _ name cmd; do
    w=$base/$name; mkdir -p $w
    for e in Makefile bench block cells tcl tech tests views; do ln -s $top/$e $w/$e; done
    out=$(cd $w && eval "$cmd" 2>&1); rc=$?
    printf '%s\t%s\t%s\t%s\t%s\t%s\n' $name $rc $(grep -c . <<< "$out") $([ -e $w/build ] && echo 1 || echo 0) "$cmd" \
        "$(head -3 <<< "$out" | tr '\t\n' '  ' | sed 's/ *$//')" >> $t
done < <(grep '^# entry:' $0)
tests/judge.sh badinput $t -s "$(awk '/^# entry:/ {printf "%s ", $3}' $0)" 'exit_code>=1' lines==1 wrote==0
