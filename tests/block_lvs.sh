#!/bin/bash
# LVS of a merged block GDS: Magic extraction against OpenROAD's power-aware Verilog, the
# cells against their hand-written CDL (the library CDL views/hp12t.cdl). Pass only when the top matches uniquely
# and every cell class used in the block is found equivalent.
# Usage: tests/block_lvs.sh GDS TOP REF.v -> one PASS/FAIL line (block_lvs).
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
gds=$(realpath $1); top=$2; ref=$(realpath $3); d=$(dirname $gds); here=$PWD
(cd $d && GDS=$gds TOP=$top OUT=$d/$top.lvs.spice magic -dnull -noconsole \
    -rcfile $MAGICRC $here/block/extract.tcl > $d/$top.extract.log 2>&1)
[ -s $d/$top.lvs.spice ] || { echo "FAIL block_lvs $top: extraction wrote no netlist ($d/$top.extract.log)"; exit 0; }
(cd $d && NETGEN_SETUP=$NETGEN_SETUP LAY=$d/$top.lvs.spice REF=$ref CDL=$here/views/hp12t.cdl TOP=$top RPT=$d/$top.lvs.rpt \
    netgen -batch source $here/block/lvs.tcl > $d/$top.lvs.log 2>&1)
used=$(grep -o 'hp12t__[a-z0-9_]*' $ref | sort -u)
bad=
for c in $used; do grep -q "Device classes $c and $c are equivalent" $d/$top.lvs.rpt || bad+="$c "; done
if grep -q "Final result: Circuits match uniquely" $d/$top.lvs.rpt && [ -z "$bad" ]; then
    echo "PASS block_lvs $top: top and $(wc -w <<< "$used") cell classes match uniquely"
else
    echo "FAIL block_lvs $top: $(grep -m1 -E 'Final result|do not match' $d/$top.lvs.rpt)${bad:+; cells not equivalent: $bad}"
fi
