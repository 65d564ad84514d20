#!/bin/bash
# OpenSTA on the four-phase pipeline for one Liberty corner; the full report goes to
# build/reports/sta_<corner>.md (or STA_REPORT). Usage: tests/sta.sh LIBFILE -> one PASS/FAIL line.
# The table beside the report (sta_<corner>.tsv): tests/sta.tcl's worst setup and hold slack and
# the endpoints each timed, '-' when OpenSTA printed no figures line.
# README (Liberty): positive setup and hold slack at T = 40 ns; with no clock nothing is timed
# (tests/sta.tcl), so each must time at least one endpoint.
lib=$1; c=$(basename $lib .lib); c=${c#hp12t_}; period=40
rep=${STA_REPORT:-build/reports/sta_$c.md}; mkdir -p $(dirname $rep); t=${rep%.md}.tsv
out=$(LIB=$lib PERIOD=$period sta -no_init -exit tests/sta.tcl 2>&1)
fig() { sed -nE "s/$1/\1/p" <<< "$out" | tail -1 | grep . || echo -; }
printf 'lib\tsetup_slack\thold_slack\tsetup_endpoints\thold_endpoints\tperiod_ns\n%s\t%s\t%s\t%s\t%s\t%s\n' $(basename $lib) \
    $(fig '^sta worst setup slack ([^ ]+) ns on .*') $(fig '^sta .*, worst hold slack ([^ ]+) ns on .*') \
    $(fig '^sta worst setup slack [^ ]+ ns on ([^ ]+) endpoints,.*') $(fig '^sta .*, worst hold slack [^ ]+ ns on ([^ ]+) at .*') $period > $t
v=$(tests/judge.sh sta $t -s $(basename $lib) 'setup_slack>0' 'hold_slack>0' 'setup_endpoints>=1' 'hold_endpoints>=1')
{
    echo "# OpenSTA: four-phase pipeline, $c"
    echo
    echo "Made by \`tests/sta.sh $lib\` (run by \`make check\`): tests/cases/pipeline_sta.v, clocks PC0..PC3"
    echo "with period $period ns shifted by 90 degrees (DC0..DC3 as four more clocks), inputs 0 ns after PC3 rises (in PC0's wait), 5 fF on the output."
    echo
    echo '```'
    echo "$out"
    echo "$v"
    echo '```'
} > $rep
echo "$v"
