#!/bin/bash
# make release VERSION=x.y: refused (one line, exit 1) while the unmet list holds a row, or on a
# version that is not x.y; with "pack", the views, every cell's GDS and the datasheets are
# packed as hp12t-x.y.tar.gz under RELEASE_DIR (default build/release).
# Usage: tests/release.sh VERSION UNMET_LIST [pack]   (without pack: only the refusals)
v=$1; unmet=$2
[[ $v =~ ^[0-9]+\.[0-9]+$ ]] || { echo "release refused: VERSION='$v' is not x.y (make release VERSION=1.0)"; exit 2; }
[ -f "$unmet" ] || { echo "release refused: no unmet list $unmet"; exit 2; }
n=$(grep -v '^#' "$unmet" | grep -c '[^ ]')
[ "$n" = 0 ] || { echo "release refused: $n figures not yet met ($unmet)"; exit 1; }
[ "${3:-}" = pack ] || exit 0
out=$(realpath -m ${RELEASE_DIR:-build/release}); p=$out/hp12t-$v; rm -rf $p; mkdir -p $p/gds
cells=$(ls cells/hp12t__*.tcl | xargs -n1 basename | sed 's/\.tcl$//')
for c in $cells; do
    [ -s build/gds/$c.gds ] || { echo "release refused: build/gds/$c.gds missing (make)"; rm -rf $p; exit 2; }
    cp build/gds/$c.gds $p/gds/
done
cp -r views $p/views; cp -r reports/datasheets $p/datasheets; cp README.md $p/
tar -czf $out/hp12t-$v.tar.gz -C $out hp12t-$v && rm -rf $p
echo "release hp12t-$v: $out/hp12t-$v.tar.gz ($(wc -w <<< "$cells") cells: views, GDS, datasheets)"
