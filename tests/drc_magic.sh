#!/bin/bash
# Magic drc(full) on the cell between taps and in the abutment array (tcl/drc_arrays.tcl).
# Usage: tests/drc_magic.sh CELL [MAGDIR] -> one PASS/FAIL line (a damaged copy in MAGDIR logs there).
#        tests/drc_magic.sh mix "CELL..."  -> the mixed array of all those cells.
# The table drc_magic.tsv in the run folder has a row for every array Magic must count, its
# errors '-' when Magic printed no count line for it (the largest if several); README ("What
# make check runs"): 0 errors.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; dir=$PWD/build/mag; arrays="tb_$cell ab_$cell"; log=$PWD/build/drc_magic/$cell   # a folder per run
if [ "$cell" = mix ]; then export MIX=$2; arrays=mix; else dir=${2:-$dir}; [ -n "${2:-}" ] && log=$dir; fi
mkdir -p $log
CELLS=$cell OUT=$dir magic -dnull -noconsole -rcfile $MAGICRC $PWD/tcl/drc_arrays.tcl > $log/magic.log 2>&1
{
    printf 'cell\tarray\terrors\n'
    for a in $arrays; do
        n=$(awk -v a=$a '$0 ~ "^magic_drc " a " [0-9]+$" && (n == "" || $3 + 0 > n + 0) {n = $3} END {print n == "" ? "-" : n}' $log/magic.log)
        printf '%s\t%s\t%s\n' $cell $a $n
    done
} > $log/drc_magic.tsv
tests/judge.sh drc_magic $log/drc_magic.tsv -s $cell 'errors==0'
