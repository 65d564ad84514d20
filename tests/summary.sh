#!/bin/bash
# The suite's verdict. A verdict's id is its check and subject: the second word of a PASS/FAIL
# line and, unless that word ends in ':', the third (':' dropped).
#  - every line of every result file is printed and counted;
#  - every verdict tests/expected.sh expects must be there: else "FAIL <id>: not run";
#  - a FAIL whose id is a row of the unmet list (UNMET, default tests/unmet.txt) prints as
#    UNMET and is not counted; a row whose verdict passed ("met: remove the row") or is
#    missing ("not run") is a FAIL; with SUBSET set, rows of checks that did not run are left;
#  - an id said twice, or the checks' make exiting non-zero, is a FAIL.
# Ends with the unmet list and the line "N passed, N failed"; writes build/reports/signoff.md.
# Usage: tests/summary.sh RESDIR SECONDS MAKE_EXIT RESULT...   (exits 1 on any failure)
r=$1; secs=$2; rc=$3; shift 3
unmet=${UNMET:-tests/unmet.txt}
mkdir -p build/reports
tests/expected.sh "$@" > $r/../expected.tsv
for f; do [ -f $f ] && grep -E '^(PASS|FAIL) ' $f | sed "s|^|$f\t|"; done > $r/../verdicts.tsv
awk -F'\t' -v rc=$rc -v subset="${SUBSET:-}" -v unmet=$unmet -v out=$r/../summary.txt '
function vid(l,   w, a, b) { split(l, w, " "); a = w[2]; if (a ~ /:$/) return substr(a, 1, length(a) - 1)
                             b = w[3]; sub(/:$/, "", b); return b == "" ? a : a " " b }
function trim(s) { gsub(/^ +| +$/, "", s); return s }
function say(l) { print l > out; if (l ~ /^PASS/) pass++; else if (l ~ /^FAIL/) fail++; else if (l ~ /^UNMET/) nu++ }
FILENAME == unmet { if ($0 ~ /^#/ || $0 !~ /[^ ]/) next
    if (split($0, col, "|") != 5) { say("FAIL " unmet ": row \"" $0 "\" has not the five fields check | subject | limit | last measured | waits on"); next }
    id = trim(col[1]) " " trim(col[2]); row[id] = $0; rows[++nr] = id; next }
FILENAME ~ /expected/ { want[$2] = $1; wanted[++ne] = $2; next }
{   id = vid($2); seen[id]++
    if (seen[id] == 2) say("FAIL " id ": said twice (" $1 ")")
    if ($2 ~ /^FAIL/ && (id in row)) { l = $2; sub(/^FAIL/, "UNMET", l); say(l) } else say($2)
    if ($2 ~ /^PASS/ && (id in row)) say("FAIL " id ": met: remove the row from " unmet)
}
END {
    for (i = 1; i <= ne; i++) if (!(wanted[i] in seen)) say("FAIL " wanted[i] ": not run (no verdict in " want[wanted[i]] ")")
    for (i = 1; i <= nr; i++) if (!(rows[i] in seen) && !(subset && !(rows[i] in want)))
        say("FAIL " rows[i] ": not run (a row of " unmet ")")
    if (rc != 0) say("FAIL make: the checks exited " rc " (a build they need failed; see above)")
    print nr + 0 " figures not yet met (" unmet "):" > out ".unmet"
    for (i = 1; i <= nr; i++) print "  " row[rows[i]] > out ".unmet"
    printf "%d passed, %d failed\n", pass, fail > out ".count"
}' $unmet $r/../expected.tsv $r/../verdicts.tsv
slow=$(for f; do [ -f $f ] && grep -m1 '^# ' $f; done | sort -k3 -n -r | head -8 | awk '{printf "%s %s s, ", $2, $3}')
{
    echo "# hp12t sign-off"
    echo
    echo "Written by \`make check\` (tests/summary.sh) on $(date -u +%F); suite wall time ${secs} s."
    echo "One line per verdict, as printed; counts are measured, none is typed in."
    echo
    echo '```'
    cat $r/../summary.txt $r/../summary.txt.unmet $r/../summary.txt.count
    echo '```'
} > build/reports/signoff.md
cat $r/../summary.txt
echo "suite wall time: ${secs} s; slowest checks: ${slow%, }"
cat $r/../summary.txt.unmet $r/../summary.txt.count
grep -q '^0 passed\|[1-9][0-9]* failed$' $r/../summary.txt.count && exit 1
exit 0
