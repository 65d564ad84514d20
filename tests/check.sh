#!/bin/bash
# Run one check of the suite and keep its verdict lines in RESULT (make's target). A check that
# exits non-zero, or prints no PASS/FAIL line, gets a FAIL line that names it, so nothing it
# should have said is lost; the file is written whole at the end (never half a verdict), with
# the check's wall time and its start and end (epoch seconds) as a comment. Always exits 0:
# make goes on with the other checks, and tests/summary.sh counts. Every table the check hands
# tests/judge.sh is kept, with the judge's arguments, in RESULT.d (tests/garbled.sh reruns them).
# The check runs in a cleared environment: only the variables of KEEP (the README names them)
# pass, so nothing exported by the caller changes what it measures or judges.
# Usage: tests/check.sh RESULT COMMAND [ARG...]
KEEP="PATH HOME LANG PDK_ROOT FLOW_HOME PDK OMP_NUM_THREADS"
res=$1; shift; name=$(basename "$res")
mkdir -p "$(dirname "$res")"; rm -rf "$res.d"
keep=(); for v in $KEEP; do [ -n "${!v+x}" ] && keep+=("$v=${!v}"); done
t0=$(date +%s.%N)
env -i "${keep[@]}" JUDGE_REC="$(realpath -m "$res").d" "$@" > "$res.out" 2> "$res.err"; rc=$?
secs=$(awk -v a=$t0 -v b=$(date +%s.%N) 'BEGIN{printf "%.0f", b - a}')
{
    grep -E '^(PASS|FAIL) ' "$res.out"
    last=$(grep -v '^\s*$' "$res.err" | tail -1 | cut -c1-200)
    [ $rc = 0 ] || echo "FAIL $name: exited $rc${last:+: $last}"
    grep -qE '^(PASS|FAIL) ' "$res.out" || [ $rc != 0 ] || echo "FAIL $name: printed no verdict${last:+: $last}"
    echo "# $name $secs s, from $(printf %.0f $t0) to $(date +%s)"
} > "$res.tmp"
mv "$res.tmp" "$res"
exit 0
