#!/bin/bash
# OpenSTA on the four-phase pipeline for one Liberty corner; the full report goes to
# build/reports/sta_<corner>.md (or STA_REPORT). Usage: tests/sta.sh LIBFILE -> one PASS/FAIL line.
lib=$1; c=$(basename $lib .lib); c=${c#hp12t_}; period=40
rep=${STA_REPORT:-build/reports/sta_$c.md}; mkdir -p $(dirname $rep)
out=$(LIB=$lib PERIOD=$period sta -no_init -exit tests/sta.tcl 2>&1)
{
    echo "# OpenSTA: four-phase pipeline, $c"
    echo
    echo "Made by \`tests/sta.sh $lib\` (run by \`make check\`): tests/cases/pipeline_sta.v, clocks PC0..PC3"
    echo "with period $period ns shifted by 90 degrees (DC0..DC3 as four more clocks), inputs 0 ns after PC3 rises (in PC0's wait), 5 fF on the output."
    echo
    echo '```'
    echo "$out"
    echo '```'
} > $rep
grep -E '^(PASS|FAIL) sta' <<< "$out" || echo "FAIL sta $c: OpenSTA gave no verdict ($rep)"
