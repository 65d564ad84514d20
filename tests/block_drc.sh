#!/bin/bash
# DRC of a merged block GDS: Magic drc(full) and the kit KLayout deck (feol, beol, offgrid).
# Usage: tests/block_drc.sh GDS TOP -> two PASS/FAIL lines (block_drc_magic, block_drc_klayout).
# Tables beside the GDS: TOP.drc_magic.tsv (Magic's count, '-' without its count line; top_read
# 1 when Magic read TOP from the GDS: for a cell it did not find it makes an empty one and counts
# 0 on it) and TOP.drc_klayout.tsv (the report's items and the rules the deck ran, both '-' when
# the report is missing or unfinished; top_read 1 when the report is on TOP: the deck checks the
# GDS's own top cell when it has no TOP). README ("the CI block"): both decks report 0.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
gds=$(realpath -m $1); top=$2; d=$(dirname $gds)
(cd $d && GDS=$gds TOP=$top magic -dnull -noconsole -rcfile $MAGICRC \
    $OLDPWD/block/drc_magic.tcl > $d/$top.drc_magic.log 2>&1)
awk -v top=$top 'BEGIN {n = "-"; read = 0}
    $0 == "Reading \"" top "\"." {read = 1}
    $1 == "magic_drc" && $2 == top && $3 ~ /^[0-9]+$/ {n = $3}
    $1 == "why" && ++w <= 3 {$1 = ""; sub(/^ /, ""); gsub(/\t/, " "); rules = rules (w > 1 ? "; " : "") $0}
    END {printf "block\terrors\ttop_read\thit\n%s\t%s\t%s\t%s\n", top, n, read, rules == "" ? "none" : rules}' \
    $d/$top.drc_magic.log > $d/$top.drc_magic.tsv
tests/judge.sh block_drc_magic $d/$top.drc_magic.tsv -s $top 'errors==0' 'top_read==1'
r=$d/$top.lyrdb; rm -f $r
klayout -b -r $KLAYOUT_DRC -rd input=$gds -rd topcell=$top \
    -rd report=$r -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > $d/$top.drc_klayout.log 2>&1
# a report KLayout finished ends its database; each rule run is a <category> of its own line,
# each error an <item> naming its rule
items=- rules=- read=- hit="no report ($d/$top.drc_klayout.log)"
if grep -q '</report-database>' $r 2>/dev/null; then
    items=$(grep -c '<item>' $r); rules=$(grep -c '^ *<category> *$' $r); read=$(grep -c "<top-cell>$top</top-cell>" $r)
    hit=$(grep -A2 '<item>' $r | grep -o "<category>'[^']*" | sed "s/<category>'//" | sort | uniq -c | head -3 | xargs)
elif [ -f $r ]; then hit="$top.lyrdb unfinished (no </report-database>)"; fi
printf 'block\titems\trules_run\ttop_read\thit\n%s\t%s\t%s\t%s\t%s\n' $top $items $rules $read "${hit:-none}" > $d/$top.drc_klayout.tsv
tests/judge.sh block_drc_klayout $d/$top.drc_klayout.tsv -s $top 'items==0' 'rules_run>=1' 'top_read==1'
