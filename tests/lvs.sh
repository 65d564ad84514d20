#!/bin/bash
# netgen LVS of one cell: extracted netlist (build/ext) against its hand-written CDL.
# Usage: tests/lvs.sh CELL [LAYOUT_SPICE]  -> prints PASS/FAIL line; pass only on a unique match.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; lay=${2:-build/ext/$cell.lvs.spice}
out=build/lvs/$cell; [ -n "${2:-}" ] && out=$(dirname $2)/lvs   # a folder per run; a damaged copy: beside it
mkdir -p $out
# A cell without devices (tap, fill) is not compared by netgen: require no devices in the
# layout and the same port list as its CDL instead.
if ! grep -qi '^X' cells/$cell.cdl; then
    want=$(grep -i "^.subckt $cell" cells/$cell.cdl | cut -d' ' -f3- | tr ' ' '\n' | sort | xargs)
    got=$(grep -i "^.subckt $cell" $lay | cut -d' ' -f3- | tr ' ' '\n' | sort | xargs)
    ndev=$(grep -ci '^X' $lay)
    if [ "$want" = "$got" ] && [ "$ndev" = 0 ]; then echo "PASS lvs $cell (no devices; ports $got)"
    else echo "FAIL lvs $cell: ports '$got' want '$want', $ndev devices"; fi
    exit 0
fi
netgen -batch lvs "$lay $cell" "cells/$cell.cdl $cell" \
    $NETGEN_SETUP $out/$cell.rpt -json > $out/$cell.log 2>&1
if grep -q "Circuits match uniquely" $out/$cell.log && ! grep -qi "property errors were found" $out/$cell.log \
   && ! grep -q "Netlists do not match" $out/$cell.log; then
    echo "PASS lvs $cell"
else
    echo "FAIL lvs $cell: $(grep -m1 -E 'do not match|Property errors|not match|rror' $out/$cell.log)"
fi
