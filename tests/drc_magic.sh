#!/bin/bash
# Magic drc(full) on the cell between taps and in the abutment array (tcl/drc_arrays.tcl).
# Usage: tests/drc_magic.sh CELL [MAGDIR] -> one PASS/FAIL line (a damaged copy in MAGDIR logs there).
#        tests/drc_magic.sh mix "CELL..."  -> the mixed array of all those cells.
# Passes only when Magic counted every array (one line each) and every count is 0.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; dir=$PWD/build/mag; want=2; log=$PWD/build/drc_magic/$cell   # a folder per run
if [ "$cell" = mix ]; then export MIX=$2; want=1; else dir=${2:-$dir}; [ -n "${2:-}" ] && log=$dir; fi
mkdir -p $log
out=$(CELLS=$cell OUT=$dir magic -dnull -noconsole -rcfile $MAGICRC \
      $PWD/tcl/drc_arrays.tcl 2>&1 | tee $log/magic.log | grep '^magic_drc')
counts=$(awk '/^magic_drc/ {n=$2; sub(/_.*/, "", n); printf "%s=%s ", n, $3}' <<< "$out")
if [ "$(grep -c '^magic_drc [^ ]* [0-9][0-9]*$' <<< "$out")" = $want ] && [ -z "$(awk '$3 != 0' <<< "$out")" ]; then
    echo "PASS drc_magic $cell $counts"
else
    echo "FAIL drc_magic $cell ${counts:-no count from Magic ($log/magic.log)}"
fi
