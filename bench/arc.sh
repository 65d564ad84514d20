#!/bin/bash
# One arc of every timing cell re-simulated by a bench independent of bench/char.tcl, and
# compared with the Liberty table entry at index (row 1, column 1): it must be within 10%.
#   2N-2N2P gates (every hp12t__ad* module of views/hp12t.v, and s2d_1; input pins from the
#     module header): PC -> X cell_rise at 4 ns PC transition (R = 5 ns), 5 fF on X and X_N,
#     in a periodic four-phase setting whose inputs come from real hp12t__adbuf_1 drivers on
#     the previous phase, one per input pair and gate (s2d_1: a static A). The code alternates
#     every cycle between code 1 and code 0 of bench/model.sh (all true rails high / all
#     complement rails high for a positive-monotone gate), so X rises from a reset rail as in
#     the table; the second rise of X is measured. A _sec gate (DC after PC) gets the DC pulse
#     of its phase (bench/model.sh dcpulse 1) and hp12t__adbuf_sec_1 drivers with dcpulse 0.
#   inv_1/2/4 A -> Y cell_fall, buf_1/2/4 A -> X cell_rise, d2s_1 A_N -> X cell_fall: 0.2 ns input
#     ramp (10-90%), 5 fF.
# The figures go to arc.tsv in the run folder (a delay ngspice did not measure, or a table entry
# not found, as '-'); tests/judge.sh prints the PASS/FAIL lines.
# Usage: bench/arc.sh tt|ss|ff LIBFILE -> one PASS/FAIL line per cell (ARC_DIR: its folder,
#        default build/bench/arc_<corner>; ARC_SIM=DIR judges LIBFILE against the simulation
#        already in DIR when its deck is this one: the planted Liberty fault changes only the table)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
TOL=0.10   # the simulated delay within 10% of the Liberty entry (README "What make check runs": Liberty)
corner=${1:-}; kit_corner "$corner" tt ss ff
[ -f "${2:-}" ] || { echo "ERROR arc.sh: no Liberty file '${2:-}'" >&2; exit 2; }
lib=$(realpath $2)
case $corner in tt) vdd=1.8; temp=25;; ss) vdd=1.6; temp=100;; ff) vdd=1.95; temp=-40;; esac
sim=${ARC_SIM:+$(realpath -m $ARC_SIM)}   # before the cd below: the suite gives it from the top
top=$PWD; d=$(realpath -m ${ARC_DIR:-$top/build/bench/arc_$corner}); rm -rf $d; mkdir -p $d; cd $d
$top/bench/spiceinit.sh
source $top/bench/meas.sh
V=$top/views/hp12t.v; source $top/bench/model.sh   # code1, code0
h=$(awk -v v=$vdd 'BEGIN{print v/2}')
# "gate:pin,pin,..." for every PC-clocked stage in the Verilog models
specs=$(sed -nE 's/^module hp12t__((ad[a-z0-9_]+)|s2d_1) *\( *input +([A-Za-z0-9_, ]+), *PC *(, *DC *)?, *output.*/\1:\3/p' $top/views/hp12t.v | tr -d ' ')
# every PC-clocked module is a subject, so one whose header the line above does not read fails by name
stages=$(awk '$1 == "module" {m = $2; sub(/\(.*/, "", m); if (m ~ /^hp12t__(ad.*|s2d_1)$/) print m}' $top/views/hp12t.v)
gates=$(for s in $specs; do echo ${s%%:*}; done)
{
echo "* independent arc check, corner $corner"
echo ".lib $SPICELIB $corner"
statics="inv_1 inv_2 inv_4 buf_1 buf_2 buf_4"
for c in $gates $statics d2s_1; do echo ".include $top/build/ext/hp12t__$c.pex.spice"; done
echo ".temp $temp"
echo "VPWR vpwr 0 $vdd"
# four phases, R = 5 ns quarters, period 20 ns; ideal inputs on PC3 alternate code 1 / 0
for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 $vdd $((k*5))n 5n 5n 5n 20n)"; done
for k in 0 1; do echo "VDC$k dc$k 0 $(dcpulse $k 20 $vdd)"; done   # used by _sec gates only
echo "Vsq sq 0 PULSE(0 1 12n 0.1n 0.1n 19.9n 40n)"
echo "Bi i 0 V = v(pc3) * v(sq)"
echo "Bin in 0 V = v(pc3) * (1 - v(sq))"
echo "Vst st 0 PULSE(0 $vdd 21n 0.1n 0.1n 19.9n 40n)"  # switches while PC1 waits
# a driver's rail is high in the code-1 cycles (source i), in the code-0 cycles (in), in both (pc3) or never
src() { case $1$2 in 10) echo i;; 01) echo in;; 11) echo pc3;; *) echo 0;; esac; }
for s in $specs; do
    g=${s%%:*}; ins=""; i=0
    [ $g = s2d_1 ] || { c1=$(code1 $g); c0=$(code0 $g); }
    drv=$(driver $g); dc0=; dc1=; [[ $g = *_sec_* ]] && { dc0=" dc0"; dc1=" dc1"; }
    for p in $(tr , ' ' <<< "${s#*:}"); do
        case $p in
            *_N) ins="$ins ${g}_$p";;
            *) if [ $g = s2d_1 ]; then ins="$ins st"
               else b1=$(( c1 >> i & 1 )); b0=$(( c0 >> i & 1 )); i=$((i+1))
                   echo "Xd_${g}_$p $(src $b1 $b0) $(src $((1-b1)) $((1-b0))) pc0$dc0 ${g}_$p ${g}_${p}_N 0 vpwr vpwr 0 hp12t__$drv"
                   ins="$ins ${g}_$p"; fi;;
        esac
    done
    echo "X_$g$ins pc1$dc1 x_$g xn_$g 0 vpwr vpwr 0 hp12t__$g"
    echo "Cx_$g x_$g 0 5f"
    echo "Cxn_$g xn_$g 0 5f"
done
echo "Vs s 0 PWL(0 0 1n 0 1.25n $vdd)"
echo "Vsb sb 0 PWL(0 $vdd 1n $vdd 1.25n 0)"
for c in $statics; do echo "X$c s y_$c 0 vpwr vpwr 0 hp12t__$c"; echo "Cy_$c y_$c 0 5f"; done
echo "Xset vpwr 0 set 0 vpwr vpwr 0 hp12t__d2s_1"
echo "Xd2s sb s y_d2s_1 0 vpwr vpwr 0 hp12t__d2s_1"
echo "Cy_d2s_1 y_d2s_1 0 5f"
# d2s starts set (X = 1): A high, A_N low until 1 ns
echo ".ic v(y_d2s_1)=$vdd"
echo ".control"
echo "tran 10p 75n"
for g in $gates; do echo "meas tran a_$g trig v(pc1) val=$h td=64n rise=1 targ v(x_$g) val=$h td=64n rise=1"; done
for c in $statics; do echo "meas tran a_$c trig v(s) val=$h rise=1 targ v(y_$c) val=$h $(case $c in inv*) echo fall;; *) echo rise;; esac)=1"; done
echo "meas tran a_d2s_1 trig v(s) val=$h rise=1 targ v(y_d2s_1) val=$h fall=1"
echo "quit"
echo ".endc"
echo ".end"
} > arc.cir
if [ -n "$sim" ] && cmp -s arc.cir $sim/arc.cir && [ -s $sim/ngspice.log ]; then cp $sim/ngspice.log .
else ngspice -b arc.cir > ngspice.log 2>&1; fi
mload
arcs=()
for g in $gates; do arcs+=("$g X PC cell_rise"); done
arcs+=("inv_1 Y A cell_fall" "inv_2 Y A cell_fall" "inv_4 Y A cell_fall" \
       "buf_1 X A cell_rise" "buf_2 X A cell_rise" "buf_4 X A cell_rise" "d2s_1 X A_N cell_fall")
for spec in "${arcs[@]}"; do
    set -- $spec
    tab=$(tclsh $top/tests/libval.tcl $lib hp12t__$1 $2 $3 $4 1 1)
    printf 'hp12t__%s\t%s->%s %s\t%s\t%s\t%s\n' $1 $3 $2 $4 $(awk -v s="$(m a_$1)" 'BEGIN{print s ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ ? sprintf("%.7g", s * 1e9) : "-"}') \
        "${tab:--}" $(basename $lib)
done | { printf 'cell\tarc\tsim_ns\ttab_ns\tlib\n'; cat; } > arc.tsv
$top/tests/judge.sh arc_$corner arc.tsv -s "$stages $(printf 'hp12t__%s ' $statics) hp12t__d2s_1" "sim_ns~tab_ns:$TOL" "tab_ns>0"
