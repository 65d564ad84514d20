#!/bin/bash
# S-box netlist checks that need no layout: the levelling proof (tests/sbox_levels.tcl) and the
# netlist on the cells' Verilog models against the truth table (tests/sbox_sim.v, iverilog).
# Usage: tests/sbox.sh [NETLIST [TABLE]] -> PASS/FAIL lines sbox_levels, sbox_model.
net=${1:-block/sbox/present_sbox.v}; table=${2:-tests/cases/present_sbox.txt}
d=build/sbox; mkdir -p $d
tclsh tests/sbox_levels.tcl $net
rows=$(grep -v '^#' $table | awk 'NF == 2' | wc -l)
[ "$rows" = 16 ] || { echo "FAIL sbox_model: $table has $rows rows, want 16"; exit 0; }
grep -v '^#' $table | awk 'NF == 2 {print toupper($1), $2}' | sort | awk '{print $2}' > $d/table.memh
if iverilog -gspecify -o $d/sbox.vvp tests/sbox_sim.v $net views/hp12t.v > $d/iverilog.log 2>&1; then
    vvp -n $d/sbox.vvp > $d/vvp.log
    if grep -q '^ERROR' $d/vvp.log; then echo "FAIL sbox_model: $(grep -m1 '^ERROR' $d/vvp.log)"
    else grep -E '^(PASS|FAIL)' $d/vvp.log | head -6; grep -qE '^(PASS|FAIL)' $d/vvp.log || echo "FAIL sbox_model: no verdict"; fi
else
    echo "FAIL sbox_model: iverilog did not compile ($d/iverilog.log)"
fi
