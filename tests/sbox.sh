#!/bin/bash
# S-box netlist checks that need no layout: the levelling proof (tests/sbox_levels.tcl) and the
# netlist on the cells' Verilog models against the truth table (tests/sbox_sim.v, iverilog).
# `tests/sbox.sh routed` simulates instead OpenROAD's power-aware netlist of the routed S-box
# (build/block/present_sbox/present_sbox.pwr.v) on the models' USE_POWER_PINS variant.
# Usage: tests/sbox.sh [NETLIST [TABLE]] | tests/sbox.sh routed -> PASS/FAIL lines.
table=tests/cases/present_sbox.txt
if [ "${1:-}" = routed ]; then
    net=build/block/present_sbox/present_sbox.pwr.v; name=sbox_routed_model; flags=-DUSE_POWER_PINS
    [ -f $net ] || { echo "FAIL $name: no routed netlist $net"; exit 0; }
else
    net=${1:-block/sbox/present_sbox.v}; table=${2:-$table}; name=sbox_model; flags=
    tclsh tests/sbox_levels.tcl $net
fi
d=build/sbox/$name; mkdir -p $d   # a folder of its own: make runs both forms at once
rows=$(grep -v '^#' $table | awk 'NF == 2' | wc -l)
[ "$rows" = 16 ] || { echo "FAIL $name: $table has $rows rows, want 16"; exit 0; }
grep -v '^#' $table | awk 'NF == 2 {print toupper($1), $2}' | sort | awk '{print $2}' > $d/table.memh
if iverilog -gspecify $flags -DTABLE=\"$d/table.memh\" -o $d/$name.vvp tests/sbox_sim.v $net views/hp12t.v > $d/$name.iverilog.log 2>&1; then
    vvp -n $d/$name.vvp | sed "s/sbox_model/$name/" > $d/$name.log
    if grep -q '^ERROR' $d/$name.log; then echo "FAIL $name: $(grep -m1 '^ERROR' $d/$name.log)"
    else grep -E '^(PASS|FAIL)' $d/$name.log | head -6; grep -qE '^(PASS|FAIL)' $d/$name.log || echo "FAIL $name: no verdict"; fi
else
    echo "FAIL $name: iverilog did not compile ($d/$name.iverilog.log)"
fi
