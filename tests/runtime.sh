#!/bin/bash
# Measure wall time of `make` and `make check` from a clean build/ at -j2 and -j$(nproc);
# writes reports/runtime.md. Usage: tests/runtime.sh (takes a few minutes)
set -u
rows=
for j in 2 $(nproc); do
    make clean >/dev/null
    t0=$(date +%s.%N); make -j$j >/dev/null 2>&1; t1=$(date +%s.%N)
    make -j$j check > build/runtime_check_j$j.txt 2>&1; rc=$?; t2=$(date +%s.%N)
    rows+="| -j$j | $(awk -v a=$t0 -v b=$t1 "BEGIN{printf \"%.0f\", b-a}") | $(awk -v a=$t1 -v b=$t2 "BEGIN{printf \"%.0f\", b-a}") | $(tail -1 build/runtime_check_j$j.txt) (exit $rc) |"$'\n'
done
cat > reports/runtime.md <<MD
# Run time

Made by \`tests/runtime.sh\` on $(date -u +%F), $(nproc) cores ($(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | xargs)).
Wall seconds from an empty build/; \`make check\` includes nothing already built except what \`make\` made.

| jobs | make (s) | make check (s) | suite result |
|---|---|---|---|
$rows
MD
cat reports/runtime.md
