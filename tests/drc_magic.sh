#!/bin/bash
# Magic drc(full) on the cell between taps and in the abutment array (tcl/drc_arrays.tcl).
# Usage: tests/drc_magic.sh CELL [MAGDIR] -> one PASS/FAIL line.
#        tests/drc_magic.sh mix "CELL..."  -> the mixed array of all those cells.
cell=$1; dir=$PWD/build/mag; want=2
if [ "$cell" = mix ]; then export MIX=$2; want=1; else dir=${2:-$dir}; fi
mkdir -p build/log
out=$(CELLS=$cell OUT=$dir magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
      $PWD/tcl/drc_arrays.tcl 2>&1 | tee build/log/$cell.drc_magic.log | grep '^magic_drc')
counts=$(awk '{n=$2; sub(/_.*/, "", n); printf "%s=%s ", n, $3}' <<< "$out")
if [ "$(wc -l <<< "$out")" = $want ] && [ -z "$(awk '$3 != 0' <<< "$out")" ]; then
    echo "PASS drc_magic $cell $counts"
else
    echo "FAIL drc_magic $cell ${counts:-no count}"
fi
