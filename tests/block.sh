#!/bin/bash
# The CI block (tests/cases/ci_block.v, every row cell of the library): OpenROAD block flow
# (block/run.tcl), merge with the cells' GDS, DRC in both decks and LVS of the merge.
# Writes the report under build/reports/ (copied to reports/ by `make reports`).
# Usage: tests/block.sh [TOP NETLIST] -> PASS/FAIL lines block_route, block_sta, block_drc_*,
# block_lvs for TOP (default: the CI block); the report is build/reports/block.md for the CI
# block and build/reports/TOP_block.md for any other.
# Tables in build/block/TOP: route.tsv and sta.tsv from the flow's log (its "block" line from
# block/write.tcl, its "sta" line from block/sta.tcl; a figure the log does not give is '-'),
# the DRC and LVS tables of tests/block_drc.sh and tests/block_lvs.sh beside the merged GDS.
top=${1:-ci_block}; netlist=${2:-tests/cases/ci_block.v}; d=build/block/$top; util=70; period=40
# README ("the CI block"): floorplanned at 70%, >= 65% required; 0 detailed-route and 0 antenna
# violations. Its OpenSTA run is held to the pipeline's limits (README, Liberty: positive setup
# and hold slack), on at least one timed endpoint each (block/sta.tcl: no clock times nothing).
minutil=65
rep=build/reports/block.md; [ $top = ci_block ] || rep=build/reports/${top}_block.md
rm -rf $d; mkdir -p $d build/reports
t() { date +%s.%N; }
t0=$(t)
NETLIST=$netlist TOP=$top OUT=$d UTIL=$util PERIOD=$period openroad -exit -no_init block/run.tcl > $d/flow.log 2>&1
t1=$(t)
# fig REGEXP: the flow log's last capture of REGEXP's group, '-' when no line has it
fig() { sed -nE "s/$1/\1/p" $d/flow.log | tail -1 | grep . || echo -; }
blk=$(grep '^block ' $d/flow.log)
u=$(fig '^block .*, utilisation ([^ ,]+)%.*'); rv=$(fig '^block .*, route violations ([^ ,]+).*'); av=$(fig '^block .*, antenna violations ([^ ,]+).*')
flow=finished; [ -n "$blk" ] || flow="stopped ($d/flow.log): $(grep -m1 -E 'ERROR|Error' $d/flow.log | tr '\t' ' ')"
printf 'block\tutilisation\troute_violations\tantenna_violations\tflow\n%s\t%s\t%s\t%s\t%s\n' $top $u $rv $av "$flow" > $d/route.tsv
tests/judge.sh block_route $d/route.tsv -s $top "utilisation>=$minutil" 'route_violations==0' 'antenna_violations==0'
ws=$(fig '^sta worst setup slack ([^ ]+) ns,.*'); wh=$(fig '^sta .*, worst hold slack ([^ ]+) ns.*')
ns=$(fig '^sta .*, timed endpoints ([^ ]+) [^ ]+$'); nh=$(fig '^sta .*, timed endpoints [^ ]+ ([^ ]+)$')
# a cell without a Liberty model is not timed at all: count and name them (none known before the sta line)
untimed=$(sed -nE 's/.*LEF master (\S+) has no liberty cell.*/\1/p' $d/flow.log | sort -u | xargs)
nolib=$(wc -w <<< "$untimed"); [ "$ws" = - ] && nolib=-
clocks="PC0..PC3$(grep -q "^Net DC0$" $d/flow.log && echo " and DC0..DC3") at T = $period ns${untimed:+; no Liberty model for $untimed (views/lib)}"
printf 'block\tsetup_slack\thold_slack\tsetup_endpoints\thold_endpoints\tno_liberty\tclocks\n%s\t%s\t%s\t%s\t%s\t%s\t%s\n' \
    $top $ws $wh $ns $nh $nolib "$clocks" > $d/sta.tsv
tests/judge.sh block_sta $d/sta.tsv -s $top 'setup_slack>0' 'hold_slack>0' 'setup_endpoints>=1' 'hold_endpoints>=1' 'no_liberty==0'
# a failed merge leaves no GDS: the DRC and LVS tables then say that no top cell was read
klayout -b -r block/merge.py -rd def=$d/$top.def -rd top=$top -rd gdsdir=build/gds -rd out=$d/$top.gds > $d/merge.log 2>&1 \
    || { echo "block $top: merge failed: $(tail -1 $d/merge.log)"; rm -f $d/$top.gds; }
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
