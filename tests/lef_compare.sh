#!/bin/bash
# The committed LEF equals the regenerated one (Magic prints 3 decimals; text must match).
# Usage: tests/lef_compare.sh COMMITTED REGENERATED -> one PASS/FAIL line
# The table NAME.tsv (in build/lef_compare, or beside a damaged copy that is not under views/)
# holds the number of differing lines, '-' when either file is missing; README: equal.
c=$1; r=$2; n=$(basename "$c" .lef)
out=build/lef_compare; [[ $c == views/* ]] || out=$(dirname "$c")
mkdir -p $out
d=- first=
if [ -f "$c" ] && [ -f "$r" ]; then
    d=$(diff -a "$c" "$r" | grep -c '^[<>]'); first=$(diff -a "$c" "$r" | grep -m1 '^[<>]' | tr -s ' \t' ' ')
fi
printf 'lef\tdiff_lines\tcommitted\tregenerated\tfirst\n%s\t%s\t%s\t%s\t%s\n' $n $d \
    "$c$([ -f "$c" ] || echo ' (not committed)')" "$r$([ -f "$r" ] || echo ' (not regenerated)')" "${first:-none}" > $out/$n.tsv
tests/judge.sh lef $out/$n.tsv -s $n 'diff_lines==0'
