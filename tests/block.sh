#!/bin/bash
# The CI block (tests/cases/ci_block.v, every row cell of the library): OpenROAD block flow
# (block/run.tcl), merge with the cells' GDS, DRC in both decks and LVS of the merge.
# Writes the report under build/reports/ (copied to reports/ by `make reports`).
# Usage: tests/block.sh [TOP NETLIST] -> PASS/FAIL lines block_route, block_sta, block_drc_*,
# block_lvs for TOP (default: the CI block); the report is build/reports/block.md for the CI
# block and build/reports/TOP_block.md for any other.
top=${1:-ci_block}; netlist=${2:-tests/cases/ci_block.v}; d=build/block/$top; util=70; period=40; minutil=65
rep=build/reports/block.md; [ $top = ci_block ] || rep=build/reports/${top}_block.md
rm -rf $d; mkdir -p $d build/reports
t() { date +%s.%N; }
t0=$(t)
NETLIST=$netlist TOP=$top OUT=$d UTIL=$util PERIOD=$period openroad -exit -no_init block/run.tcl > $d/flow.log 2>&1
t1=$(t)
blk=$(grep '^block ' $d/flow.log)
if [ -z "$blk" ]; then
    echo "FAIL block_route $top: the flow stopped: $(grep -m1 -E 'ERROR|Error' $d/flow.log)"; exit 0
fi
read -r u rv av <<< "$(sed -E 's/.*utilisation ([0-9.]+)%, route violations ([0-9]+), antenna violations ([0-9]+).*/\1 \2 \3/' <<< "$blk")"
if [ "$rv" = 0 ] && [ "$av" = 0 ] && awk -v u=$u -v m=$minutil 'BEGIN{exit !(u >= m)}'; then
    echo "PASS block_route $top: utilisation $u% (>= $minutil%), 0 route violations, 0 antenna violations"
else
    echo "FAIL block_route $top: utilisation $u% (want >= $minutil%), $rv route violations, $av antenna violations"
fi
read -r ws wh ns nh <<< "$(sed -nE 's/^sta worst setup slack ([-0-9.e+]+) ns, worst hold slack ([-0-9.e+]+) ns.*timed endpoints ([0-9]+) ([0-9]+)$/\1 \2 \3 \4/p' $d/flow.log)"
# a cell without a Liberty model is not timed at all: name it rather than pass on the rest
untimed=$(sed -nE 's/.*LEF master (\S+) has no liberty cell.*/\1/p' $d/flow.log | xargs)
if [ -n "$untimed" ]; then
    echo "FAIL block_sta $top: no Liberty model for $untimed (views/lib)"
elif awk -v s="$ws" -v h="$wh" -v a="$ns" -v b="$nh" 'BEGIN{exit !(s > 0 && h > 0 && a > 0 && b > 0)}'; then
    echo "PASS block_sta $top: PC0..PC3$(grep -q "^Net DC0$" $d/flow.log && echo " and DC0..DC3") at T = $period ns, worst setup slack $ws ns on $ns endpoints, worst hold slack $wh ns on $nh"
else
    echo "FAIL block_sta $top: worst setup slack ${ws:-none} ns on ${ns:-no} endpoints, worst hold slack ${wh:-none} ns on ${nh:-no}"
fi
klayout -b -r block/merge.py -rd def=$d/$top.def -rd top=$top -rd gdsdir=build/gds -rd out=$d/$top.gds > $d/merge.log 2>&1 \
    || { echo "FAIL block_drc_magic $top: merge failed: $(tail -1 $d/merge.log)"; exit 0; }
t2=$(t)
drc=$(tests/block_drc.sh $d/$top.gds $top); echo "$drc"
t3=$(t)
lvs=$(tests/block_lvs.sh $d/$top.gds $top $d/$top.pwr.v); echo "$lvs"
t4=$(t)
s() { awk -v a=$1 -v b=$2 'BEGIN{printf "%.1f", b - a}'; }
{
    echo "# Block $top: OpenROAD flow and merged sign-off"
    echo
    echo "Made by \`tests/block.sh\` (run by \`make check\`; \`make reports\` copies it here) on $(date -u +%F),"
    echo "$(getconf _NPROCESSORS_ONLN) cores. Netlist \`$netlist\`, flow \`block/run.tcl\` at UTIL = $util%, PC period $period ns."
    echo
    echo "| figure | value |"
    echo "|---|---|"
    echo "| cells (netlist + taps, fillers not counted) | $(sed -E 's/.*: ([0-9]+) cells.*/\1/' <<< "$blk") |"
    echo "| fillers and decaps placed by the flow | $(awk '$1 == "fillers" {print $2}' $d/flow.log) |"
    echo "| row utilisation | $u% |"
    echo "| core area | $(sed -nE 's/.*Core area: *([0-9.]+).*/\1/p' $d/flow.log | head -1) um² |"
    echo "| routed wire length | $(grep -m1 -o 'Total wire length = [0-9.]* um' $d/flow.log | tail -1 | grep -o '[0-9.]* um') |"
    echo "| detailed-route violations | $rv |"
    echo "| antenna violations | $av |"
    echo "| OpenSTA worst setup / hold slack (clocks propagated through the extracted PC nets) | $ws ns / $wh ns |"
    echo "| PC0..PC3 (and DC0..DC3) load, pins + extracted wire (pF) | $(awk '/^Net [PD]C[0-3]$/{n=$2} /Total capacitance/ && n {printf "%s %s ", n, $3; n=""}' $d/flow.log) |"
    echo
    echo '```'
    echo "$drc"
    echo "$lvs"
    echo '```'
    echo
    echo "| step | s |"
    echo "|---|---|"
    grep '^step ' $d/flow.log | awk '{printf "| openroad %s | %s |\n", $2, $3}'
    echo "| merge (KLayout) | $(s $t1 $t2) |"
    echo "| DRC, Magic and KLayout | $(s $t2 $t3) |"
    echo "| extraction and LVS | $(s $t3 $t4) |"
    echo "| total | $(s $t0 $t4) |"
} > $rep
