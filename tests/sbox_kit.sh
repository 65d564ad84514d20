#!/bin/bash
# The S-box beside the kit (issue 20): the routed hp12t S-box's energy per evaluation at 1 MHz, tt,
# from every supply (PC0..PC3 + VPWR, mean over the 16 first-pass inputs: bench/sbox_spice.sh)
# must be at most LIMIT times the kit S-box's (bench/kit_sbox.sh: the VPWR supply of its cells,
# mean over inputs 0..F). Neither counts what delivers its inputs: the hp12t S-box's x0..x3 are
# ideal sources, so the kit's input inverters (their own supply) stay out; both count their
# outputs' 5 fF loads. Either run with a wrong output at 1 MHz gives no figure to compare.
# Judged (tests/judge.sh) on sbox_vs_kit.tsv, one row (present_sbox): total_fJ <= limit_fJ
# (LIMIT x the kit's), wrong == 0 and kit_wrong == 0 (evaluations judged wrong at 1 MHz by each
# bench); '-' where either table has no 1 MHz figure.
# Usage: tests/sbox_kit.sh [SBOX_TSV KIT_TSV]  (default build/reports/sbox_spice_tt.tsv and
#        build/reports/sbox_kit.tsv, the table in build/bench/sbox_vs_kit; with tables given, the
#        suite's made-up ones, the table beside SBOX_TSV)
LIMIT=3   # x the kit S-box's energy per evaluation at 1 MHz (README, "What make check runs": the PRESENT S-box)
s=${1:-build/reports/sbox_spice_tt.tsv}; k=${2:-build/reports/sbox_kit.tsv}
d=build/bench/sbox_vs_kit; [ $# -gt 0 ] && d=$(dirname $s)
mkdir -p $d; t=$d/sbox_vs_kit.tsv
# get TSV COLUMN: the value at T = 1000 ns, '-' when there is none
get() { awk -F'\t' -v c=$2 'NR == 1 {for (i = 1; i <= NF; i++) h[$i] = i; next} $1 == 1000 && h[c] {v = $h[c]} END {print v == "" ? "-" : v}' $1 2>/dev/null || echo -; }
tot=$(get $s total_fJ); kit=$(get $k gate_fJ)
# the limit and the ratio: '-' unless both energies are numbers
read -r lim ratio < <(awk -v a="$tot" -v b="$kit" -v l=$LIMIT 'function num(v) { return v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
    BEGIN {if (num(a) && num(b) && b != 0) printf "%.10g %.2f\n", l * b, a / b; else print num(b) ? l * b " -" : "- -"}')
{ printf 'sbox\ttotal_fJ\tlimit_fJ\twrong\tkit_wrong\tpc_fJ\tvpwr_fJ\tkit_fJ\tratio\n'
  printf 'present_sbox\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$tot" "$lim" "$(get $s wrong)" "$(get $k wrong)" "$(get $s pc_fJ)" "$(get $s vpwr_fJ)" "$kit" "$ratio"; } > $t
tests/judge.sh sbox_vs_kit $t -s present_sbox 'total_fJ<=limit_fJ' 'wrong==0' 'kit_wrong==0'
