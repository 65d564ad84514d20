#!/bin/bash
# VPWR energy per output flip of the entry and exit cells (issue 20), tt, on their extracted
# netlists with parasitics, one ngspice session. VPWR is the DC supply that biases the wells and
# feeds these two cells' static parts; every other source (PC, the drivers' supply) is apart.
#   exit hp12t__d2s_1: A/A_N from a real hp12t__adbuf_1 on PC0 (its inputs: ideal rails on PC3,
#     as bench/phase.sh), X loaded by 5 fF (the Liberty's middle load). The bit of period c-1
#     reaches A/A_N in PC0's rise of period c: a flip falls in [cT, (c+1)T].
#   entry hp12t__s2d_1: static A on VPWR with 100 ps edges mid-way through PC0's wait (c*T - T/8),
#     X and X_N loaded by 5 fF: its flip falls in [cT - T/4, (c+1)T - T/4].
# Bits 0 1 1 0 0 1 0 1 (one a period): three rising and two falling flips, a hold at 1 and at 0.
# Periods: T = 10, 20, 40 ns (PC ramps T/4 = 2.5, 5, 10 ns 0-100%: the Liberty's PC range),
# 1 us and 10 us. Gate: every rising and falling flip of the exit cell <= 50 fJ at 1 MHz and at
# 25 MHz; the other periods are reported (build/reports/flip_energy.md, .tsv: means per kind).
# Judged (tests/judge.sh) on flips.tsv in the run folder, one row per exit-cell flip at the gated
# periods: vpwr_fJ (that flip's energy), x_wrong (X did not follow the bit in that period: 0/1),
# others_wrong (periods outside the table, the holds and the other T, where X did not follow the
# bit: the same on every row), missing (measurements of the session ngspice did not write, both
# cells, every T: likewise); '-' where a figure was not measured.
# Usage: bench/flip_energy.sh [NETLIST]  (NETLIST: a copy of hp12t__d2s_1 to judge instead,
#        e.g. a planted fault; only the exit cell is then run, in a folder beside NETLIST)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
LIMIT=50                  # fJ per flip, at 1 MHz and 25 MHz (README, "What make check runs": the exit cell's VPWR energy per flip)
GATED="1000 40"           # ns
PERIODS="10 20 40 1000 10000"
BITS=(0 1 1 0 0 1 0 1)
top=$PWD; copy=${1:+$(realpath $1)}
. $top/bench/meas.sh   # m, mload, calc
if [ -n "$copy" ]; then d=$(dirname $copy)/flip_energy; cells=d2s_1; exit_net=$copy
else d=$top/build/bench/flip_energy; cells="d2s_1 s2d_1"; exit_net=$top/build/ext/hp12t__d2s_1.pex.spice; fi
rm -rf $d; mkdir -p $d; cd $d   # no table of an earlier run survives
tsv=$d/flips.tsv
# the verdict, once a run: the gate on flips.tsv (a missing table fails by name)
verdict() { $top/tests/judge.sh flip_energy $tsv -s hp12t__d2s_1 "vpwr_fJ<=$LIMIT" 'x_wrong==0' 'others_wrong==0' 'missing==0'; exit 0; }
for f in $exit_net $top/build/ext/hp12t__adbuf_1.pex.spice $top/build/ext/hp12t__s2d_1.pex.spice; do
    [ -f $f ] || { echo "flip_energy: $f missing (make builds it)" >&2; verdict; }
done
$top/bench/spiceinit.sh
n=${#BITS[@]}
# pwl F: the bits as a PWL (0/1), bit c switched in at (c-1)T + F*T with a 100 ps edge
pwl() { awk -v b="${BITS[*]}" -v f=$1 'BEGIN{n = split(b, a, " "); s = "0 " a[1]
        for (c = 2; c <= n; c++) s = s sprintf(" {%d*T+%s*T} %s {%d*T+%s*T+0.1n} %s", c - 2, f, a[c-1], c - 2, f, a[c])
        print "PWL(" s ")"}'; }
{
echo "* VPWR energy per flip of the entry and exit cells, tt"
echo ".lib $SPICELIB tt"
echo ".include $top/build/ext/hp12t__adbuf_1.pex.spice"
echo ".include $exit_net"
[[ $cells == *s2d* ]] && echo ".include $top/build/ext/hp12t__s2d_1.pex.spice"
echo ".temp 25"
echo ".option gmin=1e-15"
echo ".param T=40n"
for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 1.8 {$k*T/4} {T/4} {T/4} {T/4} {T})"; done
# the exit cell: bit c on PC3's ideal rails at the end of period c, through the driver on PC0
echo "Vbit s 0 $(pwl 0.6)"
echo "Bi i 0 V = v(s) * v(pc3)"
echo "Bin in 0 V = (1 - v(s)) * v(pc3)"
echo "VDRV vdrv 0 1.8"
echo "Xd i in pc0 a an 0 vdrv vdrv 0 hp12t__adbuf_1"
echo "Cd a 0 3f"
echo "Cdn an 0 3f"
echo "VX vx 0 1.8"
echo "Xexit a an x 0 vx vx 0 hp12t__d2s_1"
echo "Cx x 0 5f"
if [[ $cells == *s2d* ]]; then   # the entry cell: A switches at c*T - T/8 (0.875 of period c-1)
    echo "VENT vent 0 1.8"
    echo "Bst st 0 V = 1.8 * v(s2)"
    echo "Vbit2 s2 0 $(pwl 0.875)"
    echo "Xentry st pc0 ex exn 0 vent vent 0 hp12t__s2d_1"
    echo "Cex ex 0 5f"
    echo "Cexn exn 0 5f"
fi
echo ".control"
for T in $PERIODS; do
    # energy is a small charge: reltol 1e-5, at most T/400 a step
    echo "alterparam T=${T}n"; echo "reset"; echo "option reltol=1e-5"
    echo "tran $(calc $T/400)n $(calc "($n + 0.5) * $T")n 0 $(calc $T/400)n"
    for ((c = 1; c < n; c++)); do
        echo "meas tran qx_${T}_$c integ i(VX) from=$(calc "$c*$T")n to=$(calc "($c+1)*$T")n"
        [[ $cells == *s2d* ]] && echo "meas tran qs_${T}_$c integ i(VENT) from=$(calc "$c*$T - $T/4")n to=$(calc "($c+1)*$T - $T/4")n"
        echo "meas tran vx_${T}_$c find v(x) at=$(calc "($c+1)*$T - $T/8")n"
    done
done
echo "quit"
echo ".endc"
echo ".end"
} > flip.cir
t0=$(date +%s); ngspice -b flip.cir > ngspice.log 2>&1; secs=$(( $(date +%s) - t0 ))
mload
# per cell, period and kind (rise, fall, hold): the mean VPWR energy (fJ) over those periods,
# '-' when one of them was not measured; per exit-cell flip at the gated periods a row of the table
num() { [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
declare -A E N
rows=; missing=0; others=0
for T in $PERIODS; do for ((c = 1; c < n; c++)); do
    kind=$([ ${BITS[c]} = ${BITS[c-1]} ] && echo hold || { [ ${BITS[c]} = 1 ] && echo rise || echo fall; })
    for cell in $cells; do
        q=$(m $([ $cell = d2s_1 ] && echo qx || echo qs)_${T}_$c); k=$cell,$T,$kind; N[$k]=$(( ${N[$k]:-0} + 1 ))
        if num "$q" && [ "${E[$k]:-0}" != - ]; then E[$k]=$(awk -v a=${E[$k]:-0} -v q=$q 'BEGIN{print a - q * 1.8e15}')
        else E[$k]=-; num "$q" || { missing=$((missing + 1)); echo "flip_energy: no measurement of hp12t__$cell at T = $T ns period $c (${d#$top/}/ngspice.log)" >&2; }; fi
        [ $cell = d2s_1 ] && ef=$(num "$q" && awk -v q=$q 'BEGIN{printf "%.1f", -q * 1.8e15}' || echo -)
    done
    # the exit cell's output must follow the bit of the period before, within 10% of a rail
    v=$(m vx_${T}_$c)
    if ! num "$v"; then x=-; missing=$((missing + 1)); echo "flip_energy: no X reading at T = $T ns period $c" >&2
    else x=$(awk -v v=$v -v b=${BITS[c]} 'BEGIN{print (b ? v >= 1.62 : v <= 0.18) ? 0 : 1}')
         [ $x = 1 ] && echo "flip_energy: X = $v V at T = $T ns period $c, bit ${BITS[c]}" >&2; fi
    if [ $kind != hold ] && [[ " $GATED " == *" $T "* ]]; then rows+="$T"$'\t'"$c"$'\t'"$kind"$'\t'"$ef"$'\t'"$x"$'\n'
    elif [ $x = 1 ]; then others=$((others + 1)); fi
done; done
e() { awk -v s=${E[$1]:-nan} -v n=${N[$1]:-1} 'BEGIN{if (s == "-") print "-"; else printf "%.1f", s / n}'; }
mkdir -p $top/build/reports
rep=$d/flip_energy.tsv; md=$d/flip_energy.md
{ printf 'cell\tT_ns\tkind\tvpwr_fJ\n'
  for cell in $cells; do for T in $PERIODS; do for kind in rise fall hold; do
      printf 'hp12t__%s\t%s\t%s\t%s\n' $cell $T $kind $(e $cell,$T,$kind)
  done; done; done; } > $rep
{
echo "# VPWR energy per flip of the entry and exit cells, tt (1.8 V, 25 C)"
echo
echo "Made by \`bench/flip_energy.sh\` (run by \`make check\`) on the extracted netlists with parasitics;"
echo "ngspice session $secs s. Exit: A/A_N from a real hp12t__adbuf_1 on PC0, X loaded by 5 fF. Entry: static A"
echo "with 100 ps edges mid-way through PC0's wait, X and X_N loaded by 5 fF. Energy from VPWR alone (the"
echo "DC supply of the static parts and the wells) over the period of the flip, mean over the flips of"
echo "that kind (rise: the output goes to 1; hold: no flip). An exit cell's rising flip includes the 16.2 fJ that"
echo "charge the 5 fF load; the entry cell's X and X_N are charged from PC, and VPWR feeds only its input"
echo "inverter. PC ramps are T/4: T = 10..40 ns spans the Liberty's PC ramps. Gate: each"
echo "exit-cell flip <= $LIMIT fJ at T = 1000 ns (1 MHz) and 40 ns (25 MHz)."
echo
echo "| cell | T (ns) | rise (fJ) | fall (fJ) | hold (fJ per period) |"
echo "|---|---|---|---|---|"
for cell in $cells; do for T in $PERIODS; do
    echo "| hp12t__$cell | $T | $(e $cell,$T,rise) | $(e $cell,$T,fall) | $(e $cell,$T,hold) |"
done; done
} > $md
[ -z "$copy" ] && cp $rep $md $top/build/reports/
{ printf 'cell\tT_ns\tc\tkind\tvpwr_fJ\tx_wrong\tothers_wrong\tmissing\n'
  printf '%s' "$rows" | awk -v o=$others -v m=$missing '{print "hp12t__d2s_1\t" $0 "\t" o "\t" m}'; } > $tsv
verdict
