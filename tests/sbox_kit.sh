#!/bin/bash
# The S-box beside the kit (issue 20): the routed hp12t S-box's energy per evaluation at 1 MHz, tt,
# from every supply (PC0..PC3 + VPWR, mean over the 16 first-pass inputs: bench/sbox_spice.sh)
# must be at most LIMIT times the kit S-box's (bench/kit_sbox.sh: the VPWR supply of its cells,
# mean over inputs 0..F). Neither counts what delivers its inputs: the hp12t S-box's x0..x3 are
# ideal sources, so the kit's input inverters (their own supply) stay out; both count their
# outputs' 5 fF loads. Either run with a wrong output at 1 MHz gives no figure to compare.
# Usage: tests/sbox_kit.sh [SBOX_TSV KIT_TSV]  (default build/reports/sbox_spice_tt.tsv and
#        build/reports/sbox_kit.tsv; the suite's planted cases give made-up tables)
LIMIT=3
s=${1:-build/reports/sbox_spice_tt.tsv}; k=${2:-build/reports/sbox_kit.tsv}
# get TSV COLUMN: the value at T = 1000 ns
get() { awk -F'\t' -v c=$2 'NR == 1 {for (i = 1; i <= NF; i++) h[$i] = i; next} $1 == 1000 && h[c] {print $h[c]}' $1 2>/dev/null; }
tot=$(get $s total_fJ); pc=$(get $s pc_fJ); v=$(get $s vpwr_fJ); ws=$(get $s wrong)
kit=$(get $k gate_fJ); wk=$(get $k wrong)
fail() { echo "FAIL sbox_vs_kit present_sbox: $*"; exit 0; }
[ -n "$tot" ] && [ -n "$ws" ] || fail "no 1 MHz energy in $s (bench/sbox_spice.sh tt)"
[ -n "$kit" ] && [ -n "$wk" ] || fail "no 1 MHz energy in $k (bench/kit_sbox.sh)"
[ "$ws" = 0 ] && [ "$wk" = 0 ] || fail "wrong outputs at 1 MHz: $ws of 16 evaluations of the hp12t S-box, $wk of the kit's"
ratio=$(awk -v a=$tot -v b=$kit 'BEGIN{printf "%.2f", a / b}')
figs="$tot fJ per evaluation at 1 MHz, tt, every supply (PC $pc + VPWR $v) against the kit's $kit fJ (its cells' VPWR; input drivers not counted): ratio $ratio"
if awk -v a=$tot -v b=$kit -v l=$LIMIT 'BEGIN{exit !(a <= l * b)}'; then echo "PASS sbox_vs_kit present_sbox: $figs <= $LIMIT"
else fail "$figs > $LIMIT"; fi
