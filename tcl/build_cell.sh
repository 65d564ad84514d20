#!/bin/bash
# Build one cell into a scratch folder and move its views into build/ only on success,
# so a failed build never leaves a partial view behind. Usage: tcl/build_cell.sh CELL
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -eu
cell=$1; b=$PWD/build; tmp=$b/tmp/$cell
rm -rf "$tmp"; mkdir -p "$tmp"/{mag,gds,ext,lef} $b/{mag,gds,ext,lef,log}
if ! CELL=$cell OUT=$tmp SRC=$PWD/cells/$cell.tcl magic -dnull -noconsole \
        -rcfile $MAGICRC $PWD/tcl/build_cell.tcl \
        > $b/log/$cell.build.log 2>&1 || grep -q '^ERROR' $b/log/$cell.build.log; then
    grep -m1 '^ERROR' $b/log/$cell.build.log >&2 || echo "ERROR building $cell: see build/log/$cell.build.log" >&2
    exit 1
fi
for f in mag/$cell.mag gds/$cell.gds ext/$cell.lvs.spice ext/$cell.pex.spice lef/$cell.lef; do
    [ -s "$tmp/$f" ] || { echo "ERROR building $cell: $f was not written" >&2; exit 1; }
done
for f in mag/$cell.mag gds/$cell.gds ext/$cell.lvs.spice ext/$cell.pex.spice lef/$cell.lef; do mv "$tmp/$f" "$b/$f"; done
rm -rf "$tmp"
