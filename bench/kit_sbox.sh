#!/bin/bash
# Kit reference for the PRESENT S-box energy table: the S-box of tests/cases/present_sbox.txt
# synthesised by Yosys/abc into sky130_fd_sc_hd cells, the kit cells Magic-extracted from the kit GDS
# with parasitic C (as our cells are; for measurement only, never part of our layout), simulated in
# one ngspice session at tt from a 1.8 V DC supply at T = 40 ns and T = 1000 ns.
# Inputs x3..x0 (x0 LSB) come from ideal PWL sources through kit inv_1 drivers on their own supply
# VDRV; outputs y3..y0 are loaded by 5 fF each. Inputs F (warm-up), 0, 1, ..., F: one per period,
# so input k's period holds the transition from k-1 (0 from F). Energy per input = integral of the
# VPWR (gate) supply power over that period; the drivers' VDRV energy is reported separately.
# A figure whose measurement ngspice did not write is '-' in the report and in every figure
# computed from it (never 0). Judged (tests/judge.sh) on gate.tsv in the run folder, one row per T:
# wrong == 0 (outputs off the table or within 10% of neither rail) and missing == 0 (energies and
# outputs ngspice did not write); the line is "PASS|FAIL kit_sbox present_sbox: ...".
# Usage: bench/kit_sbox.sh  -> build/reports/sbox_kit.md, sbox_kit.tsv (the means per evaluation,
#        for tests/sbox_kit.sh) and one PASS/FAIL line
# energy_stats: energies (J), one a line -> "min max mean NED NSD" (fJ; '-' each when one is not a
# number); the script sourced defines it alone (the suite's planted case on made-up energies)
energy_stats() { awk 'function num(v) { return v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
    !num($1) {no = 1} {s+=$1; q+=$1*$1; if(NR==1||$1<mn)mn=$1; if(NR==1||$1>mx)mx=$1}
    END{if (no || !NR) {print "- - - - -"; exit} m=s/NR; sd=sqrt(q/NR-m*m)
    printf "%.4g %.4g %.4g %.4f %.4f", mn*1e15, mx*1e15, m*1e15, (mx-mn)/mx, sd/m}'; }
[ "${BASH_SOURCE[0]}" = "$0" ] || return 0
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
t0=$(date +%s.%N)
top=$PWD
d=$top/build/bench/kit_sbox; rm -rf $d; mkdir -p $d $top/build/reports; cd $d
tsv=$top/build/reports/sbox_kit.tsv; rm -f $tsv   # no figure from an earlier run survives a failed one
# the verdict, once a run: the judge on gate.tsv (a step that stops before the simulation leaves
# none: a FAIL by name, the reason on the line before)
verdict() { $top/tests/judge.sh kit_sbox $d/gate.tsv -s present_sbox 'wrong==0' 'missing==0'; exit 0; }
fail() { echo "kit_sbox: $*" >&2; verdict; }
for t in yosys magic ngspice; do command -v $t >/dev/null || fail "tool $t not found"; done
kit=$KIT_HD
lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
$top/bench/spiceinit.sh
VDD=1.8 CL=5f TSTEP=${TSTEP:-1n}   # print step; 200p and 5n moved energies by <= 1.6 fJ

# --- 1. behavioural S-box from the table, synthesised into kit cells
tab=($(grep -v '^#' $top/tests/cases/present_sbox.txt | awk 'NF==2{print toupper($1) toupper($2)}'))
[ ${#tab[@]} -eq 16 ] || fail "table has ${#tab[@]} entries, not 16"
for e in "${tab[@]}"; do out[$((16#${e:0:1}))]=$((16#${e:1:1})); done
{ echo "module sbox(input [3:0] x, output reg [3:0] y); always @* case (x)"
  for e in "${tab[@]}"; do echo "  4'h${e:0:1}: y = 4'h${e:1:1};"; done
  echo "endcase endmodule"; } > sbox.v
yosys -q -l yosys.log -p "read_verilog sbox.v; synth -flatten -top sbox; abc -liberty $lib -dont_use *lpflow*;
    opt_clean; tee -q -o stat.txt stat -liberty $lib; write_blif -noalias sbox.blif" \
    || fail "yosys failed (build/bench/kit_sbox/yosys.log)"
# only kit cells: anything else (a .names other than the unused constants) would be lost in SPICE
grep -Eq '^\.names [^ ]+ ' sbox.blif && fail "netlist has logic outside kit cells (sbox.blif)"
cells=($(awk '$1==".subckt"{print $2}' sbox.blif | sort -u))
area=$(awk '/Chip area/{print $NF}' stat.txt)

# --- 2. extract the used kit cells and the driver inverter from the kit GDS
{ echo "gds read $kit/gds/sky130_fd_sc_hd.gds"
  echo "ext2spice default; ext2spice format ngspice; ext2spice scale off; ext2spice cthresh 0; ext2spice rthresh 0"
  for c in "${cells[@]}" sky130_fd_sc_hd__inv_1; do echo "load $c; extract all; ext2spice"; done
  echo "quit -noprompt"; } > ext.tcl
magic -dnull -noconsole -rcfile $MAGICRC ext.tcl \
    > magic.log 2>&1 </dev/null
# The kit GDS has pin labels but no Magic ports, so ext2spice writes a flat deck named by labels:
# wrap it as a subcircuit whose ports are the pins Yosys connected plus the four power pins.
pins() { awk -v c=$1 '$1==".subckt" && $2==c {for(i=3;i<=NF;i++){split($i,a,"=");print a[1]}}' sbox.blif | sort -u; }
for c in "${cells[@]}" sky130_fd_sc_hd__inv_1; do
    [ -s $c.spice ] || fail "no extraction of $c (build/bench/kit_sbox/magic.log)"
    p=$( [ $c = sky130_fd_sc_hd__inv_1 ] && echo A Y || pins $c)
    for q in $p VPWR VGND VPB VNB; do
        grep -Eq "^[XC].* $q( |$)" $c.spice || fail "pin $q of $c not found in its extraction"; done
    { echo ".subckt $c $(echo $p) VPWR VGND VPB VNB"; grep -E '^[XCR]' $c.spice; echo ".ends"; } > $c.sub.spice
done

# --- 3. one ngspice session: 17 periods (F, 0..F) at T = 40 ns, then T = 1000 ns (gmin 1e-15 there)
seq=(15 $(seq 0 15)); np=${#seq[@]}
nn() { sed -e 's/\[\([0-9]*\)\]/\1/g' -e 's/^\$abc\$[0-9]*\$new_/n_/' <<< "$1"; }
{ echo "* PRESENT S-box in kit cells, tt, VDD=$VDD, loads $CL"
  echo ".lib $SPICELIB tt"
  for c in "${cells[@]}" sky130_fd_sc_hd__inv_1; do echo ".include $c.sub.spice"; done
  echo ".param T=40n VDD=$VDD"
  echo ".temp 25"
  echo "VPWR vpwr 0 {VDD}"
  echo "VDRV vdrv 0 {VDD}"
  # supply energies as node voltages: 1 V = 1 pJ on 1 pF, integrated by the solver under its own
  # truncation-error control, so the result does not depend on the print step (meas integ did)
  echo "BEG 0 eg I=v(vpwr)*(-i(VPWR))"; echo "CEG eg 0 1p"; echo "REG eg 0 1e18"
  echo "BED 0 ed I=v(vdrv)*(-i(VDRV))"; echo "CED ed 0 1p"; echo "RED ed 0 1e18"
  echo ".ic v(eg)=0 v(ed)=0"  # start the integrators at 0 (the DC point would charge them through R)
  for b in 0 1 2 3; do
      # driver input is the complement: the inverter gives x_b = bit b, with 100 ps edges at k*T
      v() { echo "{$(( 1 - ((${seq[$1]} >> b) & 1) ))*VDD}"; }
      pwl="0 $(v 0)"; for ((k=1;k<np;k++)); do pwl+=" {$k*T} $(v $((k-1))) {$k*T+100p} $(v $k)"; done
      echo "VA$b a$b 0 PWL($pwl)"
      echo "XD$b a$b x$b vdrv 0 vdrv 0 sky130_fd_sc_hd__inv_1"
      echo "CL$b y$b 0 $CL"
  done
  awk '$1==".subckt"{s="XU" (++n); for(i=3;i<=NF;i++){split($i,a,"=");s=s" "a[2]}; print s" vpwr 0 vpwr 0 "$2}' sbox.blif \
      | while read -r l; do o=; for w in $l; do o+=" $(nn "$w")"; done; echo "${o# }"; done
  echo ".control"
  for T in 40 1000; do
      [ $T = 1000 ] && echo "alterparam T=${T}n" && echo "option gmin=1e-15" && echo "reset"
      echo "tran $TSTEP $((np*T))n"
      for ((k=1;k<=np;k++)); do echo "meas tran qg_${T}_$k find v(eg) at=$((k*T))n"; echo "meas tran qd_${T}_$k find v(ed) at=$((k*T))n"; done
      for ((k=1;k<np;k++)); do
          z=$(((k+1)*T)); i=${seq[$k]}
          for b in 0 1 2 3; do echo "meas tran y${b}_${T}_$i find v(y$b) at=$((z*1000-100))p"; done
      done
  done
  echo "quit"; echo ".endc"; echo ".end"; } > sbox.cir
ngspice -b sbox.cir > ngspice.log 2>&1 || fail "ngspice failed (build/bench/kit_sbox/ngspice.log)"
source $top/bench/meas.sh

# --- 4. check outputs, tabulate energies
bad=() rows=""
declare -A E MISSING
num() { [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
# lost WHAT: a measurement ngspice did not write, counted at its T
lost() { MISSING[$T]=$(( ${MISSING[$T]:-0} + 1 )); echo "kit_sbox: $* missing at T=${T}n input $i (ngspice.log)" >&2; }
for T in 40 1000; do for i in $(seq 0 15); do
    k=$((i+1))   # input i sits in period k = i+1; energy = rise of the integrator over it, pJ -> J
    for s in g d; do a=$(m q${s}_${T}_$k); z=$(m q${s}_${T}_$((k+1)))
        if num "$a" && num "$z"; then E[$s$T$i]=$(awk -v a=$a -v z=$z 'BEGIN{printf "%.6e", (z-a)*1e-12}'); else E[$s$T$i]=-; lost "energy q$s"; fi; done
    got=0; for b in 0 1 2 3; do
        y=$(m y${b}_${T}_$i); num "$y" || { lost "output y$b"; got=-; continue; }
        # logic level with margin: a value within 10% of neither rail counts as wrong
        l=$(awk -v y=$y -v v=$VDD 'BEGIN{print (y>0.9*v)?1:(y<0.1*v)?0:"x"}')
        [ $l = x ] && { bad+=("T=${T}n in=$(printf %X $i) y$b=${y}V"); l=0; }
        [ $got = - ] || got=$((got | l << b)); done
    [ $got = - ] || [ $got -eq ${out[$i]} ] || bad+=("T=${T}n in=$(printf %X $i) got $(printf %X $got) want $(printf %X ${out[$i]})")
done; done
col() { for i in $(seq 0 15); do echo ${E[$1$i]}; done; }
read gmn40 gmx40 gm40 gned40 gnsd40 < <(col g40 | energy_stats)
read gmn1k gmx1k gm1k gned1k gnsd1k < <(col g1000 | energy_stats)
read dmn40 dmx40 dm40 dned40 dnsd40 < <(col d40 | energy_stats)
read dmn1k dmx1k dm1k dned1k dnsd1k < <(col d1000 | energy_stats)
t1=$(date +%s.%N); run=$(awk -v a=$t0 -v b=$t1 'BEGIN{printf "%.1f", b-a}')
fj() { [ $1 = - ] && echo - || awk -v e=$1 'BEGIN{printf "%.4g", e*1e15}'; }
{ echo "# PRESENT S-box in sky130_fd_sc_hd (kit reference), tt, 25 C, 1.8 V DC"
  echo
  echo "Written by \`bench/kit_sbox.sh\` (command: \`bench/kit_sbox.sh\` from the repo root; run time ${run} s)."
  echo "Yosys \`synth -flatten; abc -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow*\` (the low-power-flow cells left out) from the table in"
  echo "\`tests/cases/present_sbox.txt\`; kit cells Magic-extracted from the kit GDS with parasitic C"
  echo "(\`ext2spice cthresh 0\`), for measurement only. Inputs x3..x0 from ideal PWL sources (100 ps edges)"
  echo "through kit \`inv_1\` drivers on their own supply; each output y3..y0 loaded by $CL; VPB tied to VPWR,"
  echo "VNB to VGND. Sequence F (warm-up), 0, 1, ..., F: the energy of input k is the supply energy over the"
  echo "period in which k follows k-1 (0 follows F). gmin = 1e-15 at T = 1000 ns. Outputs checked 100 ps"
  echo "before each period's end against the table: $([ ${#bad[@]} -eq 0 ] && echo 'all 32 correct' || echo "${#bad[@]} wrong")."
  echo
  echo "## Cells ($(awk '/ cells$/{print $1}' stat.txt) cells, area ${area} um^2 from the Liberty cell areas)"
  echo
  echo "| cell | count | area (um^2) |"; echo "|---|---|---|"
  awk '$NF ~ /^sky130_fd_sc_hd__/ {print "| `"$3"` | "$1" | "$2" |"}' stat.txt
  echo
  echo "## Energy per evaluation (fJ)"
  echo
  echo "| input (from) | gate, T = 40 ns | gate, T = 1000 ns | drivers, T = 40 ns | drivers, T = 1000 ns |"
  echo "|---|---|---|---|---|"
  for i in $(seq 0 15); do
      printf "| %X (%X) | %s | %s | %s | %s |\n" $i $(((i+15)%16)) $(fj ${E[g40$i]}) $(fj ${E[g1000$i]}) $(fj ${E[d40$i]}) $(fj ${E[d1000$i]})
  done
  echo "| min | $gmn40 | $gmn1k | $dmn40 | $dmn1k |"
  echo "| max | $gmx40 | $gmx1k | $dmx40 | $dmx1k |"
  echo "| mean | $gm40 | $gm1k | $dm40 | $dm1k |"
  echo "| NED = (max-min)/max | $gned40 | $gned1k | $dned40 | $dned1k |"
  echo "| NSD = sigma/mean | $gnsd40 | $gnsd1k | $dnsd40 | $dnsd1k |"
  echo
  echo "Gate = VPWR supply of the S-box cells; drivers = supply of the four input inverters. sigma is the"
  echo "population standard deviation over the 16 inputs. A driver energy can be slightly negative (F to 0: all"
  echo "four driver inputs rise and push charge through the pfets' gate overlap into their supply), so the"
  echo "drivers' NED can exceed 1; it is shown only for completeness. Energies come from ideal integrators"
  echo "(B source into 1 pF) in the deck, sampled at period boundaries."
  for x in "${bad[@]}"; do echo; echo "FAIL: $x"; done
} > $top/build/reports/sbox_kit.md
# means per evaluation in fJ, '-' when one is missing (wrong: outputs judged wrong at that T)
mean() { col $1 | awk '$1 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ {no = 1} {s += $1}
    END{if (no) print "-"; else printf "%.2f", s / NR * 1e15}'; }
{ printf 'T_ns\tgate_fJ\tdrivers_fJ\twrong\n'
  for T in 40 1000; do printf '%s\t%s\t%s\t%s\n' $T $(mean g$T) $(mean d$T) $(printf '%s\n' "${bad[@]}" | grep -c "^T=${T}n"); done; } > $tsv
echo "kit_sbox: run time ${run} s; $(awk '/ cells$/{print $1}' stat.txt) kit cells, ${area} um^2; mean gate energy ${gm40} fJ (T=40 ns), ${gm1k} fJ (T=1000 ns); NED ${gned40}/${gned1k}, NSD ${gnsd40}/${gnsd1k}"
for x in "${bad[@]}"; do echo "kit_sbox: wrong output $x" >&2; done
{ printf 'sbox\tT_ns\twrong\tmissing\tcells\tgate_fJ\tdrivers_fJ\tgate_NED\n'
  for T in 40 1000; do printf 'present_sbox\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' $T $(printf '%s\n' "${bad[@]}" | grep -c "^T=${T}n") ${MISSING[$T]:-0} \
      $(awk '/ cells$/{print $1}' stat.txt) $(awk -F'\t' -v T=$T '$1 == T {print $2, $3}' $tsv) $([ $T = 40 ] && echo $gned40 || echo $gned1k); done; } > $d/gate.tsv
verdict
