#!/bin/bash
# The committed library CDL (or a damaged copy of it) equals the cells' hand-written CDL joined.
# Usage: tests/cdl.sh COMMITTED JOINED -> one PASS/FAIL line
# The table cdl.tsv (in build/cdl, or beside a damaged copy that is not under views/) holds the
# number of differing lines, '-' when either file is missing; README: equal (make views).
c=$1; j=$2
out=build/cdl; [[ $c == views/* ]] || out=$(dirname "$c")
mkdir -p $out
d=-
[ -f "$c" ] && [ -f "$j" ] && d=$(diff -a "$c" "$j" | grep -c '^[<>]')
printf 'cdl\tdiff_lines\tcommitted\tjoined\nviews/hp12t.cdl\t%s\t%s\t%s\n' $d \
    "$c$([ -f "$c" ] || echo ' (missing)')" "$j$([ -f "$j" ] || echo ' (missing)')" > $out/cdl.tsv
tests/judge.sh cdl $out/cdl.tsv -s views/hp12t.cdl 'diff_lines==0'
