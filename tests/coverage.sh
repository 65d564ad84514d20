#!/bin/bash
# What the library owes: every function of tests/cases/spec_functions.txt has a cell (a module
# in views/hp12t.v), and every plain 2N-2N2P gate has its leak-resistant _sec variant (issue 11:
# hp12t__adand3_1 -> hp12t__adand3_sec_1). One PASS/FAIL line each, from tests/judge.sh on
# build/coverage/coverage.tsv: a row per function and per gate, has_cell 1 when the cell (or the
# _sec variant) is there, and the cell found or looked for; the ones not there yet are rows of
# tests/unmet.txt.  Usage: tests/coverage.sh
d=build/coverage; mkdir -p $d; t=$d/coverage.tsv
mods=$(awk '$1 == "module" {print $2}' views/hp12t.v)
have() { grep -qx -- "$1" <<< "$mods"; }
fns=$(grep -v '^#' tests/cases/spec_functions.txt | awk 'NF {print $1}')
gates=$(grep '^hp12t__ad' <<< "$mods")
{
printf 'subject\thas_cell\tcell\n'
while read -r fn cells; do
    got=; for c in $cells; do ok=1; for m in ${c//+/ }; do have $m || ok=; done; [ -n "$ok" ] && got=$c && break; done
    if [ -n "$got" ]; then printf '%s\t1\t%s\n' $fn $got; else printf '%s\t0\tnone of %s\n' $fn "$cells"; fi
done < <(grep -v '^#' tests/cases/spec_functions.txt | awk 'NF')
for g in $gates; do
    [[ $g == *_sec_* ]] && { printf '%s\t1\ta _sec variant itself\n' $g; continue; }
    s=$(sed -E 's/_([0-9]+)$/_sec_\1/' <<< "$g")
    if have $s; then printf '%s\t1\t%s\n' $g $s; else printf '%s\t0\tno %s\n' $g $s; fi
done
} > $t
tests/judge.sh coverage $t -s "$(echo $fns $gates)" has_cell==1
