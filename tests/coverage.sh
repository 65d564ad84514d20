#!/bin/bash
# What the library owes: every function of tests/cases/spec_functions.txt has a cell (a module
# in views/hp12t.v), and every plain 2N-2N2P gate has its leak-resistant _sec variant (issue 11:
# hp12t__adand3_1 -> hp12t__adand3_sec_1). One PASS/FAIL line each; the ones not there yet are
# rows of tests/unmet.txt.  Usage: tests/coverage.sh
mods=$(awk '$1 == "module" {print $2}' views/hp12t.v)
have() { grep -qx -- "$1" <<< "$mods"; }
while read -r fn cells; do
    got=; for c in $cells; do ok=1; for m in ${c//+/ }; do have $m || ok=; done; [ -n "$ok" ] && got=$c && break; done
    if [ -n "$got" ]; then echo "PASS coverage $fn: $got"
    else echo "FAIL coverage $fn: no cell (looked for $cells)"; fi
done < <(grep -v '^#' tests/cases/spec_functions.txt | awk 'NF')
for g in $(grep '^hp12t__ad' <<< "$mods"); do
    [[ $g == *_sec_* ]] && { echo "PASS coverage $g: a _sec variant itself"; continue; }
    s=$(sed -E 's/_([0-9]+)$/_sec_\1/' <<< "$g")
    if have $s; then echo "PASS coverage $g: _sec variant $s"
    else echo "FAIL coverage $g: no _sec variant ($s)"; fi
done
