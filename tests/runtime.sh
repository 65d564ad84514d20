#!/bin/bash
# Measure wall time and memory of `make` and then `.ci/run` (the venv and `make check`) from a
# clean build/ at -j2 pinned to two cores (taskset, as on a 2-core CI machine; ngspice threads
# included) and at -j$(nproc) on all cores, each with an empty HOME; writes reports/runtime.md. Memory: every 2 s the resident
# memory of every process under the run is sampled; the peak of their sum and the largest
# single process are reported. Usage: tests/runtime.sh [JOBS...] (default: 2 and $(nproc); each
# run takes 15 to 45 minutes)
set -u
rows=
logs=$(mktemp -d /tmp/hp12t_runtime.XXXX)   # outside build/: the next run's make clean empties that
# memwatch PID: until PID ends, one line a sample "SUM_KB MAX_KB COMMAND_ARGS" of its process tree
memwatch() {
    while kill -0 $1 2>/dev/null; do
        ps -e -o pid=,ppid=,rss=,args= | awk -v root=$1 '{p[$1] = $2; r[$1] = $3; c[$1] = $4 "_" $5 "_" $6}
            END {for (x in p) {y = x; while ((y in p) && y != root && y > 1) y = p[y]
                 if (y == root) {s += r[x]; if (r[x] > m) {m = r[x]; mc = c[x]}}} print s, m, mc}'
        sleep 2
    done
}
peak() { awk '$1 > s {s = $1} $2 > m {m = $2; mc = $3} END {printf "%.1f | %.1f (%s)", s/1048576, m/1048576, mc}' $1; }
for j in ${*:-2 $(nproc)}; do
    pin=; [ $j = 2 ] && pin="taskset -c 0,1"
    make clean >/dev/null; mkdir -p build
    home=$(mktemp -d)
    t0=$(date +%s.%N)
    HOME=$home $pin make -j$j >/dev/null 2>&1 & memwatch $! > $logs/mem_make_j$j.txt; wait
    t1=$(date +%s.%N)
    MAKEFLAGS=-j$j HOME=$home $pin .ci/run > $logs/check_j$j.txt 2>&1 & pid=$!
    memwatch $pid > $logs/mem_check_j$j.txt; wait $pid; rc=$?
    t2=$(date +%s.%N)
    rm -rf $home
    blk=$(sed -nE 's/^\| total \| ([0-9.]+) \|$/\1/p' build/reports/block.md 2>/dev/null)
    rows+="| -j$j${pin:+ on 2 cores} | $(awk -v a=$t0 -v b=$t1 "BEGIN{printf \"%.0f\", b-a}") | $(awk -v a=$t1 -v b=$t2 "BEGIN{printf \"%.0f\", b-a}") | $(awk -v a=$t0 -v b=$t2 "BEGIN{printf \"%.1f\", (b-a)/60}") | ${blk:-?} | $(peak $logs/mem_make_j$j.txt) | $(peak $logs/mem_check_j$j.txt) | $(tail -1 $logs/check_j$j.txt) (exit $rc) |"$'\n'
done
cat > reports/runtime.md <<MD
# Run time and memory

Made by \`tests/runtime.sh\` on $(date -u +%F), $(nproc) cores ($(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | xargs)), $(free -g | awk '/^Mem/ {print $2}') GB.
Wall seconds from an empty build/, each run with an empty HOME; \`make\` includes the Liberty
characterisation (one ngspice session per corner), then \`.ci/run\` (the Python venv from PyPI and
\`make check\`) everything else; the CI block
(\`tests/block.sh\`: flow, merge, DRC, LVS) runs inside \`make check\` beside other checks, its
own time from build/reports/block.md. Memory: resident memory of the run's processes sampled
every 2 s, the peak of their sum and the largest single process (GB).

| jobs | make (s) | .ci/run (s) | both (min) | of which CI block (s) | make: peak sum | make: largest process | check: peak sum | check: largest process | suite result |
|---|---|---|---|---|---|---|---|---|---|
$rows
MD
cat reports/runtime.md
echo "logs and memory samples: $logs"
