#!/bin/bash
# LVS of a merged block GDS: Magic extraction against OpenROAD's power-aware Verilog, the
# cells against their hand-written CDL (the library CDL views/hp12t.cdl).
# Usage: tests/block_lvs.sh GDS TOP REF.v -> one PASS/FAIL line (block_lvs).
# The table TOP.lvs.tsv beside the GDS: top_read (1 when Magic read TOP from the GDS: for a cell
# it did not find it extracts an empty one), unique (1 when netgen's final result is a unique
# match, 0 another result, '-' none), the hp12t cell classes REF uses and how many of them netgen
# did not find equivalent ('-' without REF or netgen's report). README ("the CI block"): top and
# every cell class unique.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
gds=$(realpath -m $1); top=$2; ref=$(realpath -m $3); d=$(dirname $gds); here=$PWD; rpt=$d/$top.lvs.rpt
rm -f $d/$top.lvs.spice $rpt
(cd $d && GDS=$gds TOP=$top OUT=$d/$top.lvs.spice magic -dnull -noconsole \
    -rcfile $MAGICRC $here/block/extract.tcl > $d/$top.extract.log 2>&1)
result="extraction wrote no netlist ($d/$top.extract.log)"
if [ -s $d/$top.lvs.spice ]; then
    (cd $d && NETGEN_SETUP=$NETGEN_SETUP LAY=$d/$top.lvs.spice REF=$ref CDL=$here/views/hp12t.cdl TOP=$top RPT=$rpt \
        netgen -batch source $here/block/lvs.tcl > $d/$top.lvs.log 2>&1)
    result="no final result ($d/$top.lvs.log)"
fi
read=$(grep -c "^Reading \"$top\".$" $d/$top.extract.log)
unique=- used=- bad=- names=
if [ -f $rpt ]; then
    f=$(grep '^Final result:' $rpt | tail -1)   # the top's, netgen's last
    [ -n "$f" ] && { result=${f#Final result: }; unique=0; [[ $result == "Circuits match uniquely"* ]] && unique=1; }
    if [ -f $ref ]; then
        used=0 bad=0
        for c in $(grep -o 'hp12t__[a-z0-9_]*' $ref | sort -u); do
            used=$((used + 1)); grep -q "Device classes $c and $c are equivalent" $rpt || { bad=$((bad + 1)); names+=" $c"; }
        done
    fi
fi
printf 'block\ttop_read\tunique\tcells\tcells_not_equivalent\tresult\n%s\t%s\t%s\t%s\t%s\t%s\n' \
    $top $read $unique $used $bad "$result${names:+; cells not equivalent:$names}" > $d/$top.lvs.tsv
tests/judge.sh block_lvs $d/$top.lvs.tsv -s $top 'top_read==1' 'unique==1' 'cells>=1' 'cells_not_equivalent==0'
