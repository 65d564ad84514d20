#!/bin/bash
# Planted faults: each damaged copy (built here, under build/faults, every check on it in the
# copy's own folder) must be caught by each check that owns it, for the fault's reason. A row per
# fault and owning check, judged by tests/judge.sh ("fault <name>"): the copy exists and differs
# from its original (a .mag compared without its timestamp line), the check printed a verdict and
# every one is a FAIL, and a FAIL names the figure the damage moves past its limit (a DRC count,
# an LVS match, a rail, an energy), not a missing file, table, row or number.
# Usage: tests/faults.sh   (sourced, it only defines FAULTS, the causes and owned(), for the suite)
FAULTS="drc_spacing_cut only_contact_removed out_b_floats_in_hold inputs_swapped_asymmetric ao21_A1_B1_swapped
  discharge_disabled exit_latch_fights lef_pin_moved liberty_delay_halved kit_cell_copy lef_obs_over_input block_wire_cut block_met1_spacing"
# the figures each damage must move past its limit, where a check has more than one
LVS_CAUSE='unique|not_match|device_diff|net_diff'   # tests/lvs.sh: no unique match, a count differs
PHASE_LOW=low_rail; PHASE_LOGIC=logic_mismatch      # bench/phase.sh: a floating rail, a wrong function
NED_CAUSE='ned_1MHz|ned_25MHz'                      # tests/energy_sec.sh: the energy tells the data
# owned FAULT CHECK CAUSE ORIGINAL COPY LINES: the row of FAULT's owning CHECK (its lines among
# LINES); CAUSE is an extended regexp of the figures whose miss is the damage's effect
owned() {
    local l=$(grep -E "^(PASS|FAIL) $2 " <<< "$6")
    printf '%s\t%s\t%s\t%s\t%s\t%s\n' $1 $2 \
        $([ -s "$5" ] && ! cmp -s <(grep -av '^timestamp' "$4") <(grep -av '^timestamp' "$5") && echo 1 || echo 0) \
        $([ -n "$l" ] && ! grep -q '^PASS' <<< "$l" && echo 1 || echo 0) \
        $(grep -E "^FAIL $2 [^:]*: .*\b($3) [^ ]+ (!=|<|>|<=|>=|off) " <<< "$l" | grep -qvE 'not a number|missing|no row in|is empty|no column|no subject' && echo 1 || echo 0) \
        "$(head -1 <<< "${l:-no verdict}" | tr '\t' ' ' | cut -c1-200)" >> $tab
}
[ "${BASH_SOURCE[0]}" = "$0" ] || return 0
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
rec=${JUDGE_REC:-}; unset JUDGE_REC     # the damaged copies' tables are not the suite's gates
f=$PWD/build/faults; rm -rf $f; mkdir -p $f/{spacing,contact,float,swap,swap_ao21,lef,kit}
for d in spacing contact float swap swap_ao21; do cp build/mag/hp12t__{inv_1,adbuf_1,adand2_1,ada21o_1,tap_1}.mag $f/$d/; cp build/gds/hp12t__tap_1.gds $f/$d/; done
# swap: the texts of pin labels A and B exchanged in the copy (each port stays where it was)
sed -i -E 's/^(rlabel locali( -?[0-9]+){4} 0) A$/\1 B_SWAP/; s/^(rlabel locali( -?[0-9]+){4} 0) B$/\1 A/; s/ B_SWAP$/ B/' $f/swap/hp12t__adand2_1.mag
# swap_ao21: the SPEC's "A1 and B1 swapped inside AOI21", the same way in ada21o_1's layout
sed -i -E 's/^(rlabel locali( -?[0-9]+){4} 0) A1$/\1 B1_SWAP/; s/^(rlabel locali( -?[0-9]+){4} 0) B1$/\1 A1/; s/ B1_SWAP$/ B1/' $f/swap_ao21/hp12t__ada21o_1.mag
OUT=$f magic -dnull -noconsole -rcfile $MAGICRC \
    $PWD/tests/faults.tcl > $f/magic.log 2>&1

tab=$f/faults.tsv; printf 'fault\tcheck\tcopy_differs\tall_fail\tfor_cause\tfirst\n' > $tab
m=build/mag
l="$(tests/drc_magic.sh hp12t__inv_1 $f/spacing)
$(tests/drc_klayout.sh hp12t__inv_1 $f/spacing)"
owned drc_spacing_cut drc_magic errors $m/hp12t__inv_1.mag $f/spacing/hp12t__inv_1.mag "$l"
owned drc_spacing_cut drc_klayout items $m/hp12t__inv_1.mag $f/spacing/hp12t__inv_1.mag "$l"
owned only_contact_removed lvs "$LVS_CAUSE" $m/hp12t__inv_1.mag $f/contact/hp12t__inv_1.mag "$(tests/lvs.sh hp12t__inv_1 $f/contact/hp12t__inv_1.lvs.spice)"
l="$(tests/lvs.sh hp12t__adbuf_1 $f/float/hp12t__adbuf_1.lvs.spice)
$(bench/phase.sh tt hp12t__adbuf_1 $f/float/hp12t__adbuf_1.pex.spice | sed -n 's/^\(....\) phase_tt /\1 phase_bench /p')"
owned out_b_floats_in_hold lvs "$LVS_CAUSE" $m/hp12t__adbuf_1.mag $f/float/hp12t__adbuf_1.mag "$l"
owned out_b_floats_in_hold phase_bench "$PHASE_LOW" $m/hp12t__adbuf_1.mag $f/float/hp12t__adbuf_1.mag "$l"
owned inputs_swapped_asymmetric lvs "$LVS_CAUSE" $m/hp12t__adand2_1.mag $f/swap/hp12t__adand2_1.mag "$(tests/lvs.sh hp12t__adand2_1 $f/swap/hp12t__adand2_1.lvs.spice)"
l="$(tests/lvs.sh hp12t__ada21o_1 $f/swap_ao21/hp12t__ada21o_1.lvs.spice)
$(bench/phase.sh tt hp12t__ada21o_1 $f/swap_ao21/hp12t__ada21o_1.pex.spice | sed -n 's/^\(....\) phase_tt /\1 phase_bench /p')"
owned ao21_A1_B1_swapped lvs "$LVS_CAUSE" $m/hp12t__ada21o_1.mag $f/swap_ao21/hp12t__ada21o_1.mag "$l"
owned ao21_A1_B1_swapped phase_bench "$PHASE_LOGIC" $m/hp12t__ada21o_1.mag $f/swap_ao21/hp12t__ada21o_1.mag "$l"
# discharge disabled: adand2_sec_1's DC nfets with their gates on VGND in a copy of its
# parasitic netlist, so the residual charge stays (the energy gate must see the data again)
mkdir -p $f/nodc; cp build/ext/*.pex.spice $f/nodc/
awk '/^X/ && $3 == "DC" {$3 = "VGND"} {print}' build/ext/hp12t__adand2_sec_1.pex.spice > $f/nodc/hp12t__adand2_sec_1.pex.spice
owned discharge_disabled energy_sec "$NED_CAUSE" build/ext/hp12t__adand2_sec_1.pex.spice $f/nodc/hp12t__adand2_sec_1.pex.spice \
    "$(EXT=$f/nodc ENERGY_DIR=$f/nodc/e tests/energy_sec.sh adand2_sec_1)"
# the exit cell with its old keeper latch (a fully-on keeper pfet that the set nfet must
# overpower): a path from VPWR to VGND, and some 1.8 pJ a flip at 1 MHz
mkdir -p $f/latch; cp tests/cases/d2s_keeper_latch.cdl $f/latch/hp12t__d2s_1.cdl
l="$(tclsh tests/contention.tcl $f/latch/hp12t__d2s_1.cdl hp12t__d2s_1)
$(bench/flip_energy.sh $f/latch/hp12t__d2s_1.cdl)"
owned exit_latch_fights contention fights cells/hp12t__d2s_1.cdl $f/latch/hp12t__d2s_1.cdl "$l"
owned exit_latch_fights flip_energy vpwr_fJ cells/hp12t__d2s_1.cdl $f/latch/hp12t__d2s_1.cdl "$l"
# LEF: pin A of the committed abstract moved one site to the right, off its li1 shape
awk '/PIN A$/{p=1} p && $1 == "RECT" {$2+=0.46; $4+=0.46; $0="        "$0; p=0} {print}' views/lef/hp12t__inv_1.lef > $f/lef/hp12t__inv_1.lef
owned lef_pin_moved lef diff_lines views/lef/hp12t__inv_1.lef $f/lef/hp12t__inv_1.lef "$(tests/lef_compare.sh $f/lef/hp12t__inv_1.lef build/lef/hp12t__inv_1.lef)"
# Liberty: adand2_1 PC->X cell_rise at (4 ns, 5 fF) halved in a copy of the committed file
mkdir -p $f/lib
lib=views/lib/hp12t_tt_025C_1v80.lib
v=$(tclsh tests/libval.tcl $lib hp12t__adand2_1 X PC cell_rise 1 1)
half=$(awk -v v=$v 'BEGIN{printf "%.4g", v/2}')
awk -v v="$v" -v h="$half" '/cell \(hp12t__adand2_1\)/{c=1} c && /pin \(X\)/{p=1} p && /cell_rise/{t=1} t && /values/{n++}
     t && n==1 && index($0, "\"") && ++row==2 {sub(", " v ",", ", " h ","); t=0} {print}' $lib > $f/lib/hp12t_tt_025C_1v80.lib
l="$(tclsh tests/lib_compare.tcl $f/lib/hp12t_tt_025C_1v80.lib build/lib/hp12t_tt_025C_1v80.lib)
$(ARC_DIR=$f/lib/arc ARC_SIM=build/bench/arc_tt bench/arc.sh tt $f/lib/hp12t_tt_025C_1v80.lib | grep hp12t__adand2_1)"
owned liberty_delay_halved lib numbers_off $lib $f/lib/hp12t_tt_025C_1v80.lib "$l"
owned liberty_delay_halved arc_tt sim_ns $lib $f/lib/hp12t_tt_025C_1v80.lib "$l"
# kit XOR: a copy of the kit's own inverter under a library name must be found
kit=$KIT_HD/gds/sky130_fd_sc_hd.gds
klayout -b -r tests/kitcopy.py -rd kit=$kit -rd out=$f/kit/hp12t__kitcopy.gds > $f/kitcopy.log 2>&1
owned kit_cell_copy kitxor min_ratio /dev/null $f/kit/hp12t__kitcopy.gds \
    "$(klayout -b -r tests/kitxor.py -rd kit=$kit -rd gds=$f/kit -rd cells=hp12t__kitcopy -rd out=$f/kit | grep -E '^(PASS|FAIL)')"
# pin access: the committed adand2_1 abstract with a met1 obstruction over its input pin A
mkdir -p $f/obs
awk '/^  PIN A$/{p=1} p && /RECT/ {if(!b){x1=$2;y1=$3;x2=$4;y2=$5;b=1} if($2<x1)x1=$2; if($3<y1)y1=$3; if($4>x2)x2=$4; if($5>y2)y2=$5}
     /^  END A$/{p=0} {print} /^  OBS$/{printf "      LAYER met1 ;\n        RECT %.3f %.3f %.3f %.3f ;\n", x1-0.2, y1-0.2, x2+0.2, y2+0.2}' \
    views/lef/hp12t__adand2_1.lef > $f/obs/hp12t__adand2_1.lef
owned lef_obs_over_input pin_access no_access views/lef/hp12t__adand2_1.lef $f/obs/hp12t__adand2_1.lef "$(tests/pin_access.sh hp12t__adand2_1 $f/obs)"
# the routed CI block (tests/block.sh): a routed met2 wire cut, and a met1 bar at half the
# spacing rule, each in a copy of the merged GDS
blk=build/block/ci_block
for m in cut spacing; do
    mkdir -p $f/block_$m
    klayout -b -r tests/block_fault.py -rd gds=$blk/ci_block.gds -rd top=ci_block -rd mode=$m -rd out=$f/block_$m/ci_block.gds > $f/block_$m/fault.log 2>&1
done
owned block_wire_cut block_lvs unique $blk/ci_block.gds $f/block_cut/ci_block.gds "$(tests/block_lvs.sh $f/block_cut/ci_block.gds ci_block $blk/ci_block.pwr.v)"
l=$(tests/block_drc.sh $f/block_spacing/ci_block.gds ci_block)
owned block_met1_spacing block_drc_magic errors $blk/ci_block.gds $f/block_spacing/ci_block.gds "$l"
owned block_met1_spacing block_drc_klayout items $blk/ci_block.gds $f/block_spacing/ci_block.gds "$l"
JUDGE_REC=$rec tests/judge.sh fault $tab -s "$(echo $FAULTS)" 'copy_differs==1' 'all_fail==1' 'for_cause==1'
