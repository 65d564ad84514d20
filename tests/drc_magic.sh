#!/bin/bash
# Magic drc(full) on the cell between taps and in the abutment array (tcl/drc_arrays.tcl).
# Usage: tests/drc_magic.sh CELL [MAGDIR] -> one PASS/FAIL line.
cell=$1; dir=${2:-$PWD/build/mag}
mkdir -p build/log
out=$(CELLS=$cell OUT=$dir magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
      $PWD/tcl/drc_arrays.tcl 2>&1 | tee build/log/$cell.drc_magic.log | grep '^magic_drc')
counts=$(awk '{printf "%s=%s ", substr($2,1,2), $3}' <<< "$out")
if [ "$(wc -l <<< "$out")" = 2 ] && [ -z "$(awk '$3 != 0' <<< "$out")" ]; then
    echo "PASS drc_magic $cell $counts"
else
    echo "FAIL drc_magic $cell ${counts:-no count}"
fi
