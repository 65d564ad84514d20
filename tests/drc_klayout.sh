#!/bin/bash
# Kit KLayout deck (sky130A_mr.drc, feol+beol+offgrid) on the two test arrays of one cell
# (between taps, abutment array: one top cell both_<cell>, tests/klayout_arrays.py).
# Usage: tests/drc_klayout.sh CELL [GDSDIR] -> one PASS/FAIL line with the error count
#        (a damaged copy in GDSDIR: its arrays and reports in GDSDIR/drc).
#        tests/drc_klayout.sh mix "CELL..."  -> the mixed array of all those cells.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
cell=$1; gds=$PWD/build/gds; b=$PWD/build/drc/$cell; top=both_$cell; label=tb+ab
if [ "$cell" = mix ]; then mix=$2; top=mix; label=mix; else gds=${2:-$gds}; mix=; [ -n "${2:-}" ] && b=$(realpath $2)/drc; fi
mkdir -p "$b"
klayout -b -r tests/klayout_arrays.py -rd gds="$gds" -rd cell="$cell" -rd mix="$mix" -rd out="$b" || { echo "FAIL drc_klayout $cell: arrays not built"; exit 0; }
rm -f "$b/$top.lyrdb"
klayout -b -r "$KLAYOUT_DRC" -rd input="$b/$top.gds" \
    -rd topcell="$top" -rd report="$b/$top.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
    > "$b/$top.klayout.log" 2>&1
# errors, and the rules the deck ran (a report that lists no rule checked nothing)
n=$(grep -c '<item>' "$b/$top.lyrdb" 2>/dev/null) || true
rules=$(grep -c '<category>' "$b/$top.lyrdb" 2>/dev/null) || true
[ -f "$b/$top.lyrdb" ] || n=missing
[ "${rules:-0}" -gt 0 ] || n="$n(no rule run)"
echo "$([ "$n" = 0 ] && echo PASS || echo FAIL) drc_klayout $cell $label=$n "
