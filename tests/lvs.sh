#!/bin/bash
# netgen LVS of one cell: extracted netlist (build/ext) against its hand-written CDL.
# Usage: tests/lvs.sh CELL [LAYOUT_SPICE]  -> one PASS/FAIL line; pass only on a unique match.
# The table CELL.tsv in the run folder holds netgen's figures: unique (1 when its final result is
# a unique match), the "Netlists do not match" and "Property errors were found" lines in the log
# (these three '-' when the log has no final result), the device and net counts' differences
# (the top cell's "Circuit 1 contains ..., Circuit 2 contains ..." lines, '-' without them);
# README: a unique match.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; lay=${2:-build/ext/$cell.lvs.spice}
out=build/lvs/$cell; [ -n "${2:-}" ] && out=$(dirname $2)/lvs   # a folder per run; a damaged copy: beside it
mkdir -p $out; t=$out/$cell.tsv; rm -f $t $out/$cell.log
# A cell without devices (tap, fill) is not compared by netgen: require no devices in the
# layout and the same port list as its CDL instead (README).
if ! grep -qi '^X' cells/$cell.cdl; then
    ports() { grep -i "^.subckt $cell" $1 | cut -d' ' -f3- | tr ' ' '\n' | grep . | LC_ALL=C sort; }
    mis=- ndev=- got="no layout netlist $lay"
    if [ -f $lay ]; then
        mis=$(LC_ALL=C comm -3 <(ports cells/$cell.cdl) <(ports $lay) | grep -c .)
        ndev=$(grep -ci '^X' $lay); got=$(ports $lay | xargs)
    fi
    printf 'cell\tport_mismatch\tdevices\tports\twant\n%s\t%s\t%s\t%s\t%s\n' $cell $mis $ndev "$got" "$(ports cells/$cell.cdl | xargs)" > $t
    tests/judge.sh lvs $t -s $cell 'port_mismatch==0' 'devices==0'
    exit 0
fi
netgen -batch lvs "$lay $cell" "cells/$cell.cdl $cell" \
    $NETGEN_SETUP $out/$cell.rpt -json > $out/$cell.log 2>&1
awk -v cell=$cell 'BEGIN {u = "-"; dd = nd = "-"}
    /Netlists do not match/ {nm++}
    tolower($0) ~ /property errors were found/ {pe++}
    /^Circuit 1 contains [0-9]+ devices, Circuit 2 contains [0-9]+ devices/ {dd = $4 - $9; if (dd < 0) dd = -dd}
    /^Circuit 1 contains [0-9]+ nets, +Circuit 2 contains [0-9]+ nets/ {nd = $4 - $9; if (nd < 0) nd = -nd}
    /^(Logging to file|LVS Done)/ {fin = 0}
    fin && NF && $0 != "." {res = res (res == "" ? "" : " ") $0; if (/Circuits match uniquely/) u = 1}
    /^Final result:/ {fin = 1; sub(/^Final result: */, ""); res = $0; u = /Circuits match uniquely/ ? 1 : 0}
    END {if (u == "-") {nm = pe = "-"; res = "no final result in the log"} else {nm += 0; pe += 0}
         printf "cell\tunique\tnot_match\tproperty_errors\tdevice_diff\tnet_diff\tresult\n"
         printf "%s\t%s\t%s\t%s\t%s\t%s\t%s\n", cell, u, nm, pe, dd, nd, res}' $out/$cell.log > $t
tests/judge.sh lvs $t -s $cell 'unique==1' 'not_match==0' 'property_errors==0' 'device_diff==0' 'net_diff==0'
