#!/bin/bash
# Issue 11 gate: supply energy of the leak-resistant (_sec) gates must not depend on the data.
# bench/energy.sh on the extracted netlists (tt, real driver stages, equal 5 and 10 fF loads on
# X and X_N, every ordered pair of input codes) for every hp12t__*_sec_* module of views/hp12t.v;
# FAIL when a _sec gate's NED over code pairs exceeds 10% at a load and
# frequency (1 MHz and the bench's 25 MHz), or when its PC-to-output rise mismatch (X rising
# against X_N rising, mean over the cycles, T = 40 ns; issue 9's figure) exceeds 5% at a load.
# The plain gates' figures (not gated: their rails start from the residual charge, README) stand
# beside them in reports/energy.md and each _sec datasheet (make reports); running them here
# too would add only CI time.
# Judged (tests/judge.sh) on ENERGY_DIR/energy_sec.tsv, one row per _sec gate and load: bench_exit
# == 0 (bench/energy.sh's exit status), missing == 0 and wrong == 0 (bench/energy.sh's own counts,
# its gates.tsv: what it could not measure, cycles with the wrong rail high), ned_1MHz and
# ned_25MHz <= LIMIT, trise_mismatch <= TLIMIT (from its energy.tsv); '-' where a table has no
# figure. Both tables are removed before the run: a run that stops early leaves none to judge.
# Usage: tests/energy_sec.sh [GATE...]  (default every _sec gate; JOBS=N sessions at once,
#        default 2; EXT=DIR reads the netlists from DIR, as bench/energy.sh does: planted faults;
#        ENERGY_DIR=DIR works in DIR, default build/energy_sec)
set -u
LIMIT=0.10    # pair NED, each load at 1 and 25 MHz (README, "What make check runs": leak-resistant gates)
TLIMIT=0.05   # t_rise mismatch at 25 MHz, each load (README, there: issue 9's figure)
d=${ENERGY_DIR:-build/energy_sec}; mkdir -p $d
rm -f $d/energy.tsv $d/gates.tsv $d/energy_sec.tsv
sec=${*:-$(awk '$1=="module" && $2 ~ /^hp12t__.*_sec_/ {print substr($2, 8)}' views/hp12t.v)}
sec=${sec//hp12t__/}
if [ -z "$sec" ]; then echo "energy_sec: no _sec module in views/hp12t.v" >&2
else
    # its own judge call is not this check's: its counts come into the table below
    env -u JUDGE_REC ENERGY_DIR=$d JOBS=${JOBS:-2} bench/energy.sh $sec > $d.log 2>&1; rc=$?
    [ $rc = 0 ] || echo "energy_sec: bench/energy.sh exited $rc: $(tail -1 $d.log)" >&2
    awk -F'\t' -v OFS='\t' -v sec="$sec" -v rc=$rc '
        function v(x) { return x == "" ? "-" : x }
        FILENAME ~ /\/gates\.tsv$/ { if (FNR > 1) { ms[$1] = $2; wr[$1] = $3; pr[$1] = $6 } next }
        FNR > 1 && $4 == "pair_stat" && $5 == "NED" { ned[$1, $2, $3] = $6 }
        FNR > 1 && $4 == "trise_ns" && $5 == "mismatch" { tm[$1, $2, $3] = $6 }
        END { print "gate", "load_fF", "bench_exit", "missing", "wrong", "ned_1MHz", "ned_25MHz", "trise_mismatch", "problems"
              n = split(sec, g, " ")
              for (i = 1; i <= n; i++) for (l = 5; l <= 10; l += 5) { s = "hp12t__" g[i]
                  print s, l, rc, v(ms[s]), v(wr[s]), v(ned[s, l, 1]), v(ned[s, l, 25]), v(tm[s, l, 25]), v(pr[s]) } }
        ' $(ls $d/gates.tsv $d/energy.tsv 2>/dev/null || echo /dev/null) > $d/energy_sec.tsv
fi
tests/judge.sh energy_sec $d/energy_sec.tsv -s "$(for g in $sec; do echo -n "hp12t__$g "; done)" \
    'bench_exit==0' 'missing==0' 'wrong==0' "ned_1MHz<=$LIMIT" "ned_25MHz<=$LIMIT" "trise_mismatch<=$TLIMIT"
