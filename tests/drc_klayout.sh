#!/bin/bash
# Kit KLayout deck (sky130A_mr.drc, feol+beol+offgrid) on the two test arrays of one cell
# (between taps, abutment array: one top cell both_<cell>, tests/klayout_arrays.py).
# Usage: tests/drc_klayout.sh CELL [GDSDIR] -> one PASS/FAIL line with the error count
#        (a damaged copy in GDSDIR: its arrays and reports in GDSDIR/drc).
#        tests/drc_klayout.sh mix "CELL..."  -> the mixed array of all those cells.
# The table drc_klayout.tsv in the run folder: the report's items (errors) and the rules the deck
# ran (a report that lists no rule checked nothing), both '-' when the report is missing or
# incomplete; README ("What make check runs"): 0 errors.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; gds=$PWD/build/gds; b=$PWD/build/drc/$cell; top=both_$cell; label=tb+ab
if [ "$cell" = mix ]; then mix=$2; top=mix; label=mix; else gds=${2:-$gds}; mix=; [ -n "${2:-}" ] && b=$(realpath $2)/drc; fi
mkdir -p "$b"
r=$b/$top.lyrdb; rm -f "$r"
if klayout -b -r tests/klayout_arrays.py -rd gds="$gds" -rd cell="$cell" -rd mix="$mix" -rd out="$b" > "$b/arrays.log" 2>&1; then
    klayout -b -r "$KLAYOUT_DRC" -rd input="$b/$top.gds" \
        -rd topcell="$top" -rd report="$r" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
        > "$b/$top.klayout.log" 2>&1
    state=$top.lyrdb; [ -f "$r" ] || state="no report ($b/$top.klayout.log)"
else state="arrays not built ($b/arrays.log)"; fi
# a report KLayout finished ends its database; each rule run is a <category> of its own line
items=- rules=-
if grep -q '</report-database>' "$r" 2>/dev/null; then
    items=$(grep -c '<item>' "$r"); rules=$(grep -c '^ *<category> *$' "$r")
elif [ -f "$r" ]; then state="$top.lyrdb incomplete (no </report-database>)"; fi
printf 'cell\tarrays\titems\trules_run\treport\n%s\t%s\t%s\t%s\t%s\n' $cell $label $items $rules "$state" > $b/drc_klayout.tsv
tests/judge.sh drc_klayout $b/drc_klayout.tsv -s $cell 'items==0' 'rules_run>=1'
