#!/bin/bash
# Every gate on garbage: for each gate of tests/gates.md, the judge call its check made in this
# run (kept by tests/check.sh in build/res/<result>.d: the table and the arguments) is run again
# with the table removed, emptied, and one judged value garbled ("-nan"), and must FAIL by name
# each time: every line a FAIL of that check, naming the missing table, the empty table, and the
# garbled figure of its row. The same call on the untouched table must give the lines the check
# printed (so a replay judges what the check judged). A gate with no recorded call never went
# through the judge: a FAIL. This check's own table (all rows but its own) goes through the same
# cases, its replay against a second run.
# Usage: tests/garbled.sh RESDIR -> one PASS/FAIL line per gate ("garbled <gate>")
r=$1; d=$PWD/build/garbled; rm -rf $d; mkdir -p $d
rec=${JUDGE_REC:-}; unset JUDGE_REC
gates=$(awk -F'|' '/^## / {exit} /^\| `/ {g = $2; gsub(/[ `]/, "", g); print g}' tests/gates.md)
# the first recorded call of each check name and table name (a check may judge several tables,
# e.g. static_tt's logic, tie and decap), outside this check's own folder
declare -A call
for a in $(ls $r/*.d/*.args 2>/dev/null | grep -v -e '/garbled\.d/'); do
    c=$(head -1 $a); k="$c $(basename "$(sed -n 2p $a)")"
    [ -n "${call[$k]:-}" ] || call[$k]=$a; call[$c]+=" $a"
done
# cases CHECK ARGS TSV RESULT: the three damaged runs and the replay; prints the row's figures
cases() {
    local c=$1 a=$2 t=$3 res=$4 sel rules col subj line out
    mapfile -t sel < <(tail -n +3 $a)     # -s "SUBJECTS" RULE...
    rules=("${sel[@]:2}"); col=$(sed -E 's/[<>=~].*//' <<< "${rules[0]}")
    # all: every line of OUT a FAIL of C that says WORDS
    all() { [ -n "$1" ] && ! grep -qv "^FAIL $c[ :]" <<< "$1" && grep -q -- "$2" <<< "$1" && echo 1 || echo 0; }
    printf '%s' "$(all "$(tests/judge.sh $c $d/none.tsv "${sel[@]}")" ' missing')"
    : > $d/empty.tsv; printf '\t%s' "$(all "$(tests/judge.sh $c $d/empty.tsv "${sel[@]}")" ' is empty')"
    # garble the first judged value of the first row
    awk -F'\t' -v OFS='\t' -v col="$col" 'NR == 1 {for (i = 1; i <= NF; i++) if ($i == col) k = i}
        NR == 2 && k {$k = "-nan"; s = $1} {print} END {print s > "/dev/stderr"}' $t > $d/garbled.tsv 2> $d/subject
    subj=$(cat $d/subject)
    out=$(tests/judge.sh $c $d/garbled.tsv "${sel[@]}")
    printf '\t%s' "$(grep -q "^FAIL $c $subj: .*$col is \"-nan\", not a number" <<< "$out" && ! grep -q "^PASS $c $subj:" <<< "$out" && echo 1 || echo 0)"
    # the replay: the same lines as the check's result file (this check's own: as a second run)
    out=$(tests/judge.sh $c $t "${sel[@]}"); line=1
    [ -n "$res" ] || { tests/judge.sh $c $t "${sel[@]}" > $d/second.txt; res=$d/second.txt; }
    while read -r l; do grep -qxF -- "$l" $res 2>/dev/null || line=0; done <<< "$out"
    printf '\t%s\n' $([ -n "$out" ] && echo $line || echo 0)
}
tab=$d/garbled_table.tsv
printf 'gate\tremoved_fails\temptied_fails\tgarbled_fails\treplay_equal\n' > $tab
for g in $gates; do
    [ $g = garbled ] && continue
    [ -n "${call[$g]:-}" ] || { printf '%s\t-\t-\t-\t-\n' $g >> $tab; continue; }
    for k in "${!call[@]}"; do
        [ "${k%% *}" = $g ] && [ "$k" != $g ] || continue
        a=${call[$k]}; res=${a%.d/*}; t=${a%.args}.tsv; [ -f $t ] || t=$d/none.tsv
        printf '%s\t%s\n' $g "$(cases $g $a $t $res)" >> $tab
    done
done
# this check's own table, through the same cases (its arguments as the judge call below)
args=(-s "$(echo $gates)" 'removed_fails==1' 'emptied_fails==1' 'garbled_fails==1' 'replay_equal==1')
printf '%s\n' garbled $tab "${args[@]}" > $d/self.args
printf 'garbled\t%s\n' "$(cases garbled $d/self.args $tab "")" >> $tab
JUDGE_REC=$rec tests/judge.sh garbled $tab "${args[@]}"
