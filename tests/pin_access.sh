#!/bin/bash
# OpenROAD pin access of one cell's LEF in R0, MY, MX and R180 (tests/pin_access.tcl).
# Usage: tests/pin_access.sh CELL [LEFDIR] -> one PASS/FAIL line naming the pins without access.
# The table pin_access.tsv in the run folder has a row per orientation: the LEF's signal pins, how
# many have no access point and their names; README: none. When the router stopped, it measured
# only the pins its DRT-0073 lines name (no access: counted), '-' where it named none; no LEF or a
# crash: '-'.
cell=$1; lefdir=${2:-views/lef}; out=build/pa/$cell; [ -n "${2:-}" ] && out=$(realpath $2)/pa   # a damaged copy: beside it
rm -rf $out; mkdir -p $out
note="no LEF $lefdir/$cell.lef"; echo "$note" > $out/log
if [ -f $lefdir/$cell.lef ]; then
    CELLS=$cell LEFDIR=$lefdir OUT=$out openroad -exit -no_init tests/pin_access.tcl > $out/log 2>&1
    note="OpenROAD gave no figure ($out/log)"
fi
awk -v cell=$cell -v note="$note" 'BEGIN {n = split("R0 MY MX R180", os, " ")}
    match($0, "No access point for " cell "__[A-Z0-9]+/[^ ]+") {
        split(substr($0, RSTART + 20 + length(cell) + 2, RLENGTH - 20 - length(cell) - 2), p, "/"); sub(/\.$/, "", p[2])
        named[p[1]] = named[p[1]] (named[p[1]] == "" ? "" : ",") p[2] }
    $1 == "pa_row" && $2 == cell { o = $3; np[o] = $4; na[o] = $5; $1 = $2 = $3 = $4 = $5 = ""; sub(/^ +/, ""); pins[o] = $0 }
    END { print "cell\torient\tsignal_pins\tno_access\tpins"
          for (i = 1; i <= n; i++) { o = os[i]; if (!(o in np)) { np[o] = na[o] = "-"; pins[o] = note }
              if (named[o] != "") { if (na[o] == "-") na[o] = split(named[o], p, ","); pins[o] = named[o] " " pins[o] }
              print cell "\t" o "\t" np[o] "\t" na[o] "\t" pins[o] } }' $out/log > $out/pin_access.tsv
tests/judge.sh pin_access $out/pin_access.tsv -s $cell 'no_access==0'
