#!/bin/bash
# Print every check's line, write build/reports/signoff.md (make reports copies it to reports/), end with "N passed, N failed".
# Usage: tests/summary.sh RESULTS_DIR SECONDS ; exits 1 on any failure or empty result.
r=$1; secs=$2; mkdir -p build/reports
pass=0; fail=0
for f in $(ls $r | sort); do
    if ! grep -qE '^(PASS|FAIL) ' $r/$f; then echo "FAIL $f: the check printed no result"; ((fail++)); continue; fi
    while read -r l; do
        echo "$l"
        case $l in PASS*) ((pass++));; FAIL*) ((fail++));; esac
    done < <(grep -E '^(PASS|FAIL) ' $r/$f)
done > $r/../summary.txt
cat $r/../summary.txt
{
    echo "# hp12t sign-off"
    echo
    echo "Written by \`make check\` (tests/summary.sh) on $(date -u +%F); suite wall time ${secs} s."
    echo "One line per check, as printed; counts are measured, none is typed in."
    echo
    echo '```'
    cat $r/../summary.txt
    echo '```'
} > build/reports/signoff.md
echo "suite wall time: ${secs} s"
echo "$pass passed, $fail failed"
[ $fail = 0 ]
