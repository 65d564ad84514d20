#!/bin/bash
# The suite's verdict. A verdict's id is its check and subject: the second word of a PASS/FAIL
# line and, unless that word ends in ':', the third (':' dropped).
#  - every line of every result file is printed and counted;
#  - every verdict tests/expected.sh expects must be there: else "FAIL <id>: not run";
#  - a FAIL whose id is a row of the unmet list (UNMET, default tests/unmet.txt) prints as
#    UNMET and is not counted; a row whose verdict passed ("met: remove the row") or is
#    missing ("not run") is a FAIL; with SUBSET set, rows of checks that did not run are left;
#  - an id said twice, or the checks' make exiting non-zero, is a FAIL;
#  - a verdict of a check that is not a gate of tests/gates.md is a FAIL (a gate nobody listed,
#    with no limit written down and no planted case); tests/check.sh's own lines name results.
# Ends with the unmet list and the line "N passed, N failed"; writes build/reports/signoff.md.
# Usage: tests/summary.sh RESDIR SECONDS MAKE_EXIT UNMET full|subset RESULT...   (exits 1 on any
#        failure; subset: rows of the unmet list whose checks did not run are left)
r=$1; secs=$2; rc=$3; unmet=$4; subset=$([ "$5" = subset ] && echo 1); shift 5
mkdir -p build/reports
tests/expected.sh "$@" > $r/../expected.tsv
for f; do [ -f $f ] && grep -E '^(PASS|FAIL) ' $f | sed "s|^|$f\t|"; done > $r/../verdicts.tsv
awk -F'\t' -v rc=$rc -v subset="$subset" -v unmet=$unmet -v out=$r/../summary.txt -v results="$*" '
function vid(l,   w, a, b) { split(l, w, " "); a = w[2]; if (a ~ /:$/) return substr(a, 1, length(a) - 1)
                             b = w[3]; sub(/:$/, "", b); return b == "" ? a : a " " b }
function trim(s) { gsub(/^ +| +$/, "", s); return s }
function say(l) { print l > out; if (l ~ /^PASS/) pass++; else if (l ~ /^FAIL/) fail++; else if (l ~ /^UNMET/) nu++ }
FILENAME == unmet { if ($0 ~ /^#/ || $0 !~ /[^ ]/) next
    if (split($0, col, "|") != 5) { say("FAIL " unmet ": row \"" $0 "\" has not the five fields check | subject | limit | last measured | waits on"); next }
    id = trim(col[1]) " " trim(col[2]); row[id] = $0; rows[++nr] = id; next }
FILENAME == "tests/gates.md" { if ($0 ~ /^\| `/) { split($0, g, "`"); gate[g[2]] = 1 } next }
FILENAME ~ /expected/ { want[$2] = $1; wanted[++ne] = $2; next }
FNR == 1 && !nres { nres = split(results, rl, " "); for (i = 1; i <= nres; i++) { n = rl[i]; sub(/.*\//, "", n); isres[n] = 1 } }
{   id = vid($2); seen[id]++
    split(id, w, " "); if (!(w[1] in gate) && !(w[1] in isres)) say("FAIL " id ": " w[1] " is not a gate of tests/gates.md")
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
}' $unmet tests/gates.md $r/../expected.tsv $r/../verdicts.tsv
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
grep -qx '[1-9][0-9]* passed, 0 failed' $r/../summary.txt.count 2>/dev/null
