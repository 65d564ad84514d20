#!/bin/bash
# DRC of a merged block GDS: Magic drc(full) and the kit KLayout deck (feol, beol, offgrid).
# Usage: tests/block_drc.sh GDS TOP -> two PASS/FAIL lines (block_drc_magic, block_drc_klayout).
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
gds=$(realpath $1); top=$2; d=$(dirname $gds)
out=$(cd $d && GDS=$gds TOP=$top magic -dnull -noconsole -rcfile $MAGICRC \
      $OLDPWD/block/drc_magic.tcl 2>&1 | tee $d/$top.drc_magic.log)
n=$(awk '$1 == "magic_drc" {print $3}' <<< "$out")
rules=$(awk '$1 == "why" {$1=""; print}' <<< "$out" | head -3 | tr '\n' ';')
if [ "$n" = 0 ]; then echo "PASS block_drc_magic $top: 0 errors"; else echo "FAIL block_drc_magic $top: ${n:-no count} errors $rules"; fi
rm -f $d/$top.lyrdb
klayout -b -r $KLAYOUT_DRC -rd input=$gds -rd topcell=$top \
    -rd report=$d/$top.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > $d/$top.drc_klayout.log 2>&1
n=$(grep -c '<item>' $d/$top.lyrdb 2>/dev/null); [ -f $d/$top.lyrdb ] || n=missing
[ "$(grep -c '<category>' $d/$top.lyrdb 2>/dev/null)" -gt 0 ] || n="$n (the deck ran no rule)"
if [ "$n" = 0 ]; then echo "PASS block_drc_klayout $top: 0 errors"
else echo "FAIL block_drc_klayout $top: $n errors $(grep -A2 '<item>' $d/$top.lyrdb | grep -o "<category>'[^']*" | sed "s/<category>'//" | sort | uniq -c | head -3 | xargs)"; fi
