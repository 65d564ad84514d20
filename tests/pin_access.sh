#!/bin/bash
# OpenROAD pin access of one cell's LEF in R0, MY, MX and R180 (tests/pin_access.tcl).
# Usage: tests/pin_access.sh CELL [LEFDIR] -> one PASS/FAIL line naming the pins without access.
cell=$1; lefdir=${2:-views/lef}; out=build/pa/$cell; [ -n "${2:-}" ] && out=$(realpath $2)/pa   # a damaged copy: beside it
rm -rf $out; mkdir -p $out
[ -f $lefdir/$cell.lef ] || { echo "FAIL pin_access $cell: no LEF $lefdir/$cell.lef"; exit 0; }
res=$(CELLS=$cell LEFDIR=$lefdir OUT=$out openroad -exit -no_init tests/pin_access.tcl 2>&1 | tee $out/log | grep -E '^(PASS|FAIL) pin_access')
if [[ $res == *"router stopped"* ]]; then
    pins=$(grep -o 'No access point for [^ ]*' $out/log | sed "s/.*for ${cell}__//; s/\.$//" | sort -u | xargs | sed 's/ /, /g')
    res="FAIL pin_access $cell: no access point for $pins (DRT-0073)"
fi
echo "${res:-FAIL pin_access $cell: OpenROAD gave no verdict ($out/log)}"
