#!/bin/bash
# Planted faults: each damaged copy (built here, under build/faults, every check on it in the
# copy's own folder) must be caught by the check that owns it. A fault that no check catches,
# or a copy that the damage left equal to the original, is a FAIL of the suite.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
f=$PWD/build/faults; rm -rf $f; mkdir -p $f/{spacing,contact,float,swap,swap_ao21,lef,kit}
for d in spacing contact float swap swap_ao21; do cp build/mag/hp12t__{inv_1,adbuf_1,adand2_1,ada21o_1,tap_1}.mag $f/$d/; cp build/gds/hp12t__tap_1.gds $f/$d/; done
# swap: the texts of pin labels A and B exchanged in the copy (each port stays where it was)
sed -i -E 's/^(rlabel locali( -?[0-9]+){4} 0) A$/\1 B_SWAP/; s/^(rlabel locali( -?[0-9]+){4} 0) B$/\1 A/; s/ B_SWAP$/ B/' $f/swap/hp12t__adand2_1.mag
# swap_ao21: the SPEC's "A1 and B1 swapped inside AOI21", the same way in ada21o_1's layout
sed -i -E 's/^(rlabel locali( -?[0-9]+){4} 0) A1$/\1 B1_SWAP/; s/^(rlabel locali( -?[0-9]+){4} 0) B1$/\1 A1/; s/ B1_SWAP$/ B1/' $f/swap_ao21/hp12t__ada21o_1.mag
OUT=$f magic -dnull -noconsole -rcfile $MAGICRC \
    $PWD/tests/faults.tcl > $f/magic.log 2>&1

# caught NAME LINES [ORIGINAL COPY]: caught when every owning check printed a line and every
# line is a FAIL (and the damaged COPY differs from its ORIGINAL)
caught() {
    local name=$1 lines=$2 by=
    if [ -n "${3:-}" ] && cmp -s "$3" "$4"; then echo "FAIL fault $name not planted: $4 equals $3"; return; fi
    while read -r l; do [[ $l == FAIL* ]] && by+="$(cut -d' ' -f2 <<< "$l") "; done <<< "$lines"
    local n=$(grep -c . <<< "$lines")
    if [ "$n" -gt 0 ] && [ "$(grep -c '^FAIL' <<< "$lines")" = "$n" ]; then
        echo "PASS fault $name caught by: $by"
    else
        echo "FAIL fault $name not caught: $(tr '\n' ';' <<< "$lines")"
    fi
}
caught drc_spacing_cut "$(tests/drc_magic.sh hp12t__inv_1 $f/spacing)
$(tests/drc_klayout.sh hp12t__inv_1 $f/spacing)"
caught only_contact_removed "$(tests/lvs.sh hp12t__inv_1 $f/contact/hp12t__inv_1.lvs.spice)"
caught out_b_floats_in_hold "$(tests/lvs.sh hp12t__adbuf_1 $f/float/hp12t__adbuf_1.lvs.spice)
$(bench/phase.sh tt hp12t__adbuf_1 $f/float/hp12t__adbuf_1.pex.spice | sed -n 's/^\(....\) phase_tt /\1 phase_bench /p')"
caught inputs_swapped_asymmetric "$(tests/lvs.sh hp12t__adand2_1 $f/swap/hp12t__adand2_1.lvs.spice)"
caught ao21_A1_B1_swapped "$(tests/lvs.sh hp12t__ada21o_1 $f/swap_ao21/hp12t__ada21o_1.lvs.spice)
$(bench/phase.sh tt hp12t__ada21o_1 $f/swap_ao21/hp12t__ada21o_1.pex.spice | sed -n 's/^\(....\) phase_tt /\1 phase_bench /p')"
# discharge disabled: adand2_sec_1's DC nfets with their gates on VGND in a copy of its
# parasitic netlist, so the residual charge stays (the energy gate must see the data again)
mkdir -p $f/nodc; cp build/ext/*.pex.spice $f/nodc/
awk '/^X/ && $3 == "DC" {$3 = "VGND"} {print}' build/ext/hp12t__adand2_sec_1.pex.spice > $f/nodc/hp12t__adand2_sec_1.pex.spice
caught discharge_disabled "$(EXT=$f/nodc ENERGY_DIR=$f/nodc/e tests/energy_sec.sh adand2_sec_1)"
# the exit cell with its old keeper latch (a fully-on keeper pfet that the set nfet must
# overpower): a path from VPWR to VGND, and some 1.8 pJ a flip at 1 MHz
mkdir -p $f/latch; cp tests/cases/d2s_keeper_latch.cdl $f/latch/hp12t__d2s_1.cdl
caught exit_latch_fights "$(tclsh tests/contention.tcl $f/latch/hp12t__d2s_1.cdl hp12t__d2s_1)
$(bench/flip_energy.sh $f/latch/hp12t__d2s_1.cdl)"
# LEF: pin A of the committed abstract moved one site to the right, off its li1 shape
awk '/PIN A$/{p=1} p && $1 == "RECT" {$2+=0.46; $4+=0.46; $0="        "$0; p=0} {print}' views/lef/hp12t__inv_1.lef > $f/lef/hp12t__inv_1.lef
caught lef_pin_moved "$(tests/lef_compare.sh $f/lef/hp12t__inv_1.lef build/lef/hp12t__inv_1.lef)" views/lef/hp12t__inv_1.lef $f/lef/hp12t__inv_1.lef
# Liberty: adand2_1 PC->X cell_rise at (4 ns, 5 fF) halved in a copy of the committed file
mkdir -p $f/lib
lib=views/lib/hp12t_tt_025C_1v80.lib
v=$(tclsh tests/libval.tcl $lib hp12t__adand2_1 X PC cell_rise 1 1)
half=$(awk -v v=$v 'BEGIN{printf "%.4g", v/2}')
awk -v v="$v" -v h="$half" '/cell \(hp12t__adand2_1\)/{c=1} c && /pin \(X\)/{p=1} p && /cell_rise/{t=1} t && /values/{n++}
     t && n==1 && index($0, "\"") && ++row==2 {sub(", " v ",", ", " h ","); t=0} {print}' $lib > $f/lib/hp12t_tt_025C_1v80.lib
caught liberty_delay_halved "$(tclsh tests/lib_compare.tcl $f/lib/hp12t_tt_025C_1v80.lib build/lib/hp12t_tt_025C_1v80.lib)
$(ARC_DIR=$f/lib/arc ARC_SIM=build/bench/arc_tt bench/arc.sh tt $f/lib/hp12t_tt_025C_1v80.lib | grep hp12t__adand2_1)" $lib $f/lib/hp12t_tt_025C_1v80.lib
# kit XOR: a copy of the kit's own inverter under a library name must be found
kit=$KIT_HD/gds/sky130_fd_sc_hd.gds
klayout -b -r tests/kitcopy.py -rd kit=$kit -rd out=$f/kit/hp12t__kitcopy.gds > $f/kitcopy.log 2>&1
caught kit_cell_copy "$(klayout -b -r tests/kitxor.py -rd kit=$kit -rd gds=$f/kit -rd cells=hp12t__kitcopy | grep -E '^(PASS|FAIL)')"
# pin access: the committed adand2_1 abstract with a met1 obstruction over its input pin A
mkdir -p $f/obs
awk '/^  PIN A$/{p=1} p && /RECT/ {if(!b){x1=$2;y1=$3;x2=$4;y2=$5;b=1} if($2<x1)x1=$2; if($3<y1)y1=$3; if($4>x2)x2=$4; if($5>y2)y2=$5}
     /^  END A$/{p=0} {print} /^  OBS$/{printf "      LAYER met1 ;\n        RECT %.3f %.3f %.3f %.3f ;\n", x1-0.2, y1-0.2, x2+0.2, y2+0.2}' \
    views/lef/hp12t__adand2_1.lef > $f/obs/hp12t__adand2_1.lef
caught lef_obs_over_input "$(tests/pin_access.sh hp12t__adand2_1 $f/obs)"
# the routed CI block (tests/block.sh): a routed met2 wire cut, and a met1 bar at half the
# spacing rule, each in a copy of the merged GDS
blk=build/block/ci_block
for m in cut spacing; do
    mkdir -p $f/block_$m
    klayout -b -r tests/block_fault.py -rd gds=$blk/ci_block.gds -rd top=ci_block -rd mode=$m -rd out=$f/block_$m/ci_block.gds > $f/block_$m/fault.log 2>&1
done
caught block_wire_cut "$(tests/block_lvs.sh $f/block_cut/ci_block.gds ci_block $blk/ci_block.pwr.v)"
caught block_met1_spacing "$(tests/block_drc.sh $f/block_spacing/ci_block.gds ci_block)"
