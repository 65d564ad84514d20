#!/bin/bash
# Phase proof of the 2N-2N2P cells on Magic-extracted netlists with parasitics, one ngspice
# session per corner. Four-phase trapezoidal power clock PC0..PC3 (period T, each quarter
# ramp-up / hold / ramp-down / wait). Ideal dual-rail inputs on PC3 feed real hp12t__adbuf_1
# driver stages on PC0 (one per input), whose outputs drive each gate under test on PC1 (s2d_1
# gets a static input; d2s_1 reads a driver directly). X and X_N carry loads of 0..10 fF drawn
# once from a seed and kept in tests/cases/phase_loads.tsv (a gate without a row there is not
# simulated, and fails). Each gate is there twice: one copy takes the hold disturbance below,
# the other (e_) gives the PC-to-output times and the energy.
# Gates: every hp12t__ad* module of views/hp12t.v, plus s2d_1 and d2s_1. Their inputs and port
# order come from the Verilog module header; a clean netlist's .subckt line must agree with it.
# A damaged copy is wired by its own port names (its .subckt line is put in header order), so
# labels swapped in its layout reach the devices they now name.
# An n-input gate sees a de Bruijn sequence B(2^n, 2) plus wrap: every code and every pair of
# consecutive codes (17 cycles for n = 2, 65 for 3, 257 for 4). Code bit i is input i of the
# header (A or A1 = bit 0); 1-input gates ride on input 0 of the 2-input run, and so do s2d_1
# and d2s_1 in an entry/exit circuit of their own (group "2x").
# Gates of one input count share one circuit and its drivers; the session sources the circuits
# one after another, each with its own tran, so a 2-input gate is not simulated for 257 cycles
# and no circuit carries the others' matrix. Time step: 20 ps in the entry/exit circuit (s2d_1's
# static input switches in 0.1 ns: at 100 ps its energy in a cycle moves by up to 14%); 100 ps
# in the others, where every input follows a PC ramp (against 20 ps: energy within 2%, times 1%,
# rails 0.3 mV), as at 20 ps they took most of the session. Each circuit saves only the
# vectors it measures (all of them took 4.7 GB at tt).
# _sec gates (a discharge clock pin DC after PC) have circuits of their own (group "<n>s"), fed
# by hp12t__adbuf_sec_1 drivers (`driver`, bench/model.sh); every cell's DC is the pulse of its
# own phase (`dcpulse`: DC0 for the drivers, DC1 for the gates), in the deck and in the Verilog
# pipeline alike. Separate circuits leave the plain gates' decks as they were: no extra drivers
# or DC breakpoints move their time steps.
# Checked in every cycle, against the Verilog model (views/hp12t.v, run in iverilog):
#   evaluate+hold: the logic value at mid-hold;
#   hold:  high rail >= 95% of the PC amplitude at mid-hold; low rail <= 10% at the end of
#          hold, after 10 uA has flowed into each rail for T/16 while the inputs are back at
#          zero (only the cross-coupled nfet holds it: a floating rail charges up);
#   reset: what is left on each rail at the end of the wait phase <= RESIDUAL (0.75 V: the
#          rail that was high follows PC down only to about the pfet threshold).
#   d2s_1: X against the model at four points of every cycle, within 10% of a rail.
#   At tt a third copy (b_) of each gate with equal 5 fF loads on X and X_N gives issue 9's
#   PC-to-output rise mismatch: |tX - tXN| / max, tX the mean PC1-to-X time over the cycles
#   where X rises, tXN likewise; <= 5% (TRISE_MISMATCH).
# Verdicts per gate, each from tests/judge.sh on a table of the run folder with one row per cycle
# (a figure ngspice did not give is '-', and fails): phase_<corner> (phase.tsv: logic, model
# reset, swing, low rail, at tt the specify delays; d2s_1's in exit.tsv, a judge call of its own
# as its rules are not the gates'), residual_<corner>
# (residual.tsv: the reset bound alone; the plain gates miss it at ff and sf, tests/unmet.txt)
# and at tt trise_tt (trise.tsv, one row per gate). A run that stops early (ports, the Verilog
# pipeline, no measurement at all) writes every subject's rows '-', with the reason as its cycle.
# Writes build/reports/phase_<corner>.md (make reports copies it to reports/) (swing, residual,
# PC-rise-to-output time, energy per code).
# Usage: bench/phase.sh tt|ss|fs [CELL PEX_NETLIST]  (the second form benches a damaged copy)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
corner=${1:-}; only=${2:-}; only_pex=${3:+$(realpath $3)}
kit_corner "$corner" tt ss ff sf fs
case $corner in
    tt) vpc=1.8; temp=25 ;;
    ss) vpc=1.6; temp=100 ;;
    ff) vpc=1.95; temp=-40 ;;
    sf|fs) vpc=1.8; temp=25 ;;
esac
top=$PWD
d=$top/build/bench/phase_${corner}${only:+_$only}; rm -rf $d; mkdir -p $d; cd $d
$top/bench/spiceinit.sh
V=$top/views/hp12t.v; . $top/bench/model.sh   # driver, dcpulse
T=40                      # PC period, ns
Tp=$((T * 1000))          # the same in ps: every time in the deck is whole ps
IDIST=10                 # uA of hold disturbance
# the limits (README, "What make check runs": the 2N-2N2P phase proof and the rise mismatch)
SWING=0.95               # high rail at mid-hold, fraction of the PC amplitude
LOW=0.10                 # low rail at the end of hold under IDIST, fraction of the PC amplitude
RESIDUAL=0.75            # V: the former high rail keeps about |Vtp| after PC falls
EXIT_RAIL=0.10           # d2s_1: X within this fraction of the PC amplitude of the model's rail
SPEC_TOL=0.10            # tt: the Verilog specify delays within 10% of the simulated ones
TRISE_MISMATCH=0.05      # tt: X and X_N rise alike from PC1 at equal loads
LOADS=$top/tests/cases/phase_loads.tsv
gates="$(awk '$1 == "module" && $2 ~ /^hp12t__ad/ {print substr($2, 8)}' $top/views/hp12t.v) s2d_1"
exits="d2s_1"
if [ -n "$only" ]; then gates=; exits=; case $only in *d2s*) exits=${only#hp12t__};; *) gates=${only#hp12t__};; esac; fi
# the ports of a cell in order, and its data inputs with their complements (its Verilog header)
ports() { awk -v m=hp12t__$1 '$1 == "module" && $2 == m {sub(/^[^(]*\(/, ""); gsub(/,/, " "); gsub(/(input|output|reg) /, ""); $1 = $1; print $0, "VGND VPWR VPB VNB"}' $top/views/hp12t.v; }
pins() { ports $1 | awk '{for (i = 1; i <= NF && $i != "PC" && $i != "X"; i++) printf "%s ", $i}'; }
ninputs() { local n=0 p; for p in $(pins $1); do [[ $p == *_N ]] || n=$((n+1)); done; echo $n; }
group() { local n=$(ninputs $1) s=; [[ $1 == s2d* ]] && { echo 2x; return; }; [ $(driver $1) = adbuf_1 ] || s=s; echo $((n < 2 ? 2 : n))$s; }
# a damaged copy is renamed <cell>_dut so that the clean drivers keep their own netlist
sub() { if [ -n "$only_pex" ]; then echo hp12t__$1_dut; else echo hp12t__$1; fi; }
pex() {
    if [ -n "$only_pex" ]; then
        sed "s/^\.subckt hp12t__$1 .*/.subckt hp12t__$1_dut $(ports $1)/I" $only_pex > dut.spice; echo $d/dut.spice
    else echo $top/build/ext/hp12t__$1.pex.spice; fi
}
# ---- the verdicts' tables (written in this folder) and the judge --------------------------------
sg=$gates sx=$exits                        # the subjects: every gate and exit cell of this run
spec=; [ $corner = tt ] && [ -z "$only" ] && spec=1   # the specify delays: tt, the clean cells
hs=; [ -n "$spec" ] && hs=$'\tt_rise_ns\tspec_rise_ns\tt_fall_ns\tspec_fall_ns'
printf 'gate\tcycle\tmodel\tgot\tlogic_mismatch\tmodel_unreset\tswing\tlow_rail%s\n' "$hs" > phase.tsv
hx=; [ -n "$spec" ] && hx=$'\tt_set_ns\tspec_set_ns\tt_reset_ns\tspec_reset_ns'
printf 'gate\tcycle\tpoint\tmodel\toff_rail%s\n' "$hx" > exit.tsv
printf 'gate\tcycle\tresidual_V\n' > residual.tsv
printf 'gate\tcycles\tt_x_ns\tt_xn_ns\tmismatch\n' > trise.tsv
trise() { [ $corner = tt ] && [[ $1 == ad* ]]; }   # the gates of trise_tt
# nogate GATE WHY: GATE's rows when it was not measured, every figure '-', WHY as the cycle
nogate() {
    local w="none: $2" x=; [ -n "$spec" ] && x=$'\t-\t-\t-\t-'
    if [[ " $sx " == *" $1 "* ]]; then printf 'hp12t__%s\t%s\t-\t-\t-%s\n' $1 "$w" "$x" >> exit.tsv; return; fi
    printf 'hp12t__%s\t%s\t-\t-\t-\t-\t-\t-%s\n' $1 "$w" "$x" >> phase.tsv
    printf 'hp12t__%s\t%s\t-\n' $1 "$w" >> residual.tsv
    trise $1 && printf 'hp12t__%s\t%s\t-\t-\t-\n' $1 "$w" >> trise.tsv
}
# every verdict of the run: one judge per check and table, the subjects named
verdicts() {
    local j=$top/tests/judge.sh g t= rs=() rx=()
    [ -n "$spec" ] && rs=("spec_rise_ns~t_rise_ns:$SPEC_TOL" "spec_fall_ns~t_fall_ns:$SPEC_TOL") \
                   rx=("spec_set_ns~t_set_ns:$SPEC_TOL" "spec_reset_ns~t_reset_ns:$SPEC_TOL")
    for g in $sg; do trise $g && t+="hp12t__$g "; done
    [ -z "$sg" ] || $j phase_$corner $d/phase.tsv -s "$(printf 'hp12t__%s ' $sg)" \
        logic_mismatch==0 model_unreset==0 "swing>=$SWING" "low_rail<=$LOW" "${rs[@]}"
    [ -z "$sx" ] || $j phase_$corner $d/exit.tsv -s "$(printf 'hp12t__%s ' $sx)" "off_rail<=$EXIT_RAIL" "${rx[@]}"
    [ -z "$sg" ] || $j residual_$corner $d/residual.tsv -s "$(printf 'hp12t__%s ' $sg)" "residual_V<=$RESIDUAL"
    [ -z "$t" ] || $j trise_tt $d/trise.tsv -s "$t" "mismatch<=$TRISE_MISMATCH"
}
# stop WHY: the run cannot measure: every subject fails, saying WHY (a gate without a load, why not)
noloads() { local g; for g in $noload; do nogate $g "no load in ${LOADS#$top/}"; done; }
stop() { local g; for g in $sg $sx; do [[ " $noload " == *" $g "* ]] || nogate $g "$1"; done; noloads; verdicts; exit 0; }

# the loads on X and X_N (fF) of tests/cases/phase_loads.tsv; a gate without them is left out
declare -A load=()
while IFS=$'\t' read -r g cx cxn; do load[${g#hp12t__}]="$cx $cxn"; done < <(grep -v '^#' $LOADS | tail -n +2)
num='^[0-9]+([.][0-9]*)?$' noload=
for g in $gates $exits; do
    read -r cx cxn <<< "${load[$g]:-}"
    [[ ${cx:-} =~ $num ]] && { [[ " $exits " == *" $g "* ]] || [[ ${cxn:-} =~ $num ]]; } || noload+="$g "
done
gates=$(for g in $gates; do [[ " $noload " == *" $g "* ]] || echo $g; done)
exits=$(for g in $exits; do [[ " $noload " == *" $g "* ]] || echo $g; done)
declare -A gin=() grp=() ing=()
for g in $gates; do gin[$g]=$(ninputs $g); grp[$g]=$(group $g); ing[${grp[$g]}]+="$g "; done
[ -n "$exits" ] && ing[2x]+=""   # d2s_1 alone still needs the entry/exit circuit
groups=$(printf '%s\n' "${!ing[@]}" | sort -n)
# by input count, each group one circuit
gates=$(for k in $groups; do echo ${ing[$k]}; done)
[ -n "$gates$exits" ] || stop "nothing to simulate"
# a clean netlist's ports are the header's in order; a damaged copy's the same set in any order
for g in $gates $exits; do
    want=$(ports $g)
    if [ -n "$only_pex" ]; then
        got=$(grep -m1 -i "^\.subckt hp12t__$g " $only_pex | cut -d' ' -f3-)
        [ "$(tr ' ' '\n' <<< "$got" | sort | xargs)" = "$(tr ' ' '\n' <<< "$want" | sort | xargs)" ] \
            || stop "hp12t__$g's damaged copy has ports '$got', its Verilog header '$want'"
    else
        got=$(grep -m1 -i "^\.subckt hp12t__$g " $(pex $g) | cut -d' ' -f3-)
        [ "$got" = "$want" ] || stop "hp12t__$g's netlist has ports '$got', its Verilog header '$want'"
    fi
done
# de Bruijn B(2^n, 2) plus wrap: the Lyndon words of length 1 and 2 in order, then code 0
debruijn() { awk -v k=$((1 << $1)) 'BEGIN{for (a = 0; a < k; a++) {s = s a " "; for (b = a + 1; b < k; b++) s = s a " " b " "} print s 0}'; }
# bits BITNO CODES...: input BITNO's value per cycle as a 0/1 string
bits() { local i=$1 s= c; shift; for c; do s+=$((c >> i & 1)); done; echo $s; }

# ---- expected values: the same pipeline on the Verilog models, one testbench per input count --
tb() {   # tb GROUP
    local k=$1 n=${#seq[@]} g i p q drv=$(driver ${ing[$1]%% *}) dc0= dc1=
    [ $drv = adbuf_1 ] || { dc0=" .DC(dc0),"; dc1=" .DC(dc1),"; }
    echo '`timescale 1ps/1ps'
    echo "module tb; localparam T = $Tp; integer ci, ch, cx, k;"
    echo "reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0, st = 0, dc0 = 0, dc1 = 0;"
    for ((i = 0; i < ${k%[sx]}; i++)); do
        echo "reg [0:$((n-1))] v$i = $n'b$(bits $i "${seq[@]}"); reg s$i = 0;"
        echo "wire i$i = s$i & pc3, i${i}n = !s$i & pc3; wire d$i, d${i}n;"
        echo "hp12t__$drv dr$i (.A(i$i), .A_N(i${i}n), .PC(pc0),$dc0 .X(d$i), .X_N(d${i}n));"
    done
    for g in ${ing[$k]}; do
        case $g in
            s2d*) echo "wire x_$g, xn_$g; hp12t__$g u_$g (.A(st), .PC(pc1), .X(x_$g), .X_N(xn_$g));" ;;
            *) i=0; q=; for p in $(pins $g); do [[ $p == *_N ]] && continue; q+=".$p(d$i), .${p}_N(d${i}n), "; i=$((i+1)); done
               echo "wire x_$g, xn_$g; hp12t__$g u_$g ($q.PC(pc1),$dc1 .X(x_$g), .X_N(xn_$g));" ;;
        esac
    done
    [ $k = 2x ] && for g in $exits; do echo "wire x_$g; hp12t__$g u_$g (.A(d0), .A_N(d0n), .X(x_$g));"; done
    # PCk is 1 between the 50% points of its ramps: (k/4 + 1/8)T to (k/4 + 5/8)T
    for i in 0 1 2 3; do echo "initial begin #($i*T/4 + T/8); forever begin pc$i = 1; #(T/2); pc$i = 0; #(T/2); end end"; done
    # DCk (dcpulse) is 1 between its 50% points: ((k+3)/4 + 3/32 + 1/64)T for 3T/32
    [ $drv = adbuf_1 ] || for i in 0 1; do echo "initial begin #(T*$((16*i + 55))/64); forever begin dc$i = 1; #(T*3/32); dc$i = 0; #(T - T*3/32); end end"; done
    echo "initial for (ci = 0; ci < $((n + 2)); ci = ci + 1) begin"
    [ $k = 2x ] && echo "  #(ci*T + T/20 - \$time) if (ci >= 1 && ci <= $n) st = v0[ci-1];"
    printf '  #(ci*T + T*6/10 - $time) if (ci < %d) begin' $n; for ((i = 0; i < ${k%[sx]}; i++)); do printf ' s%d = v%d[ci];' $i $i; done; echo " end"
    echo "end"
    echo "initial begin"
    echo "  for (ch = 1; ch <= $n; ch = ch + 1) begin"
    echo "    #(ch*T + 5*T/8 - \$time);"
    printf '    $display("hold %%0d'; for g in ${ing[$k]}; do printf ' %s=%%b%%b' $g; done; printf '", ch'
    for g in ${ing[$k]}; do printf ', x_%s, xn_%s' $g $g; done; echo ');'
    echo "    #((ch+1)*T + T/4 - T/20 - \$time);"
    printf '    $display("resid %%0d'; for g in ${ing[$k]}; do printf ' %s=%%b%%b' $g; done; printf '", ch'
    for g in ${ing[$k]}; do printf ', x_%s, xn_%s' $g $g; done; echo ');'
    echo "  end"
    echo "end"
    echo "initial begin"
    if [ $k = 2x ] && [ -n "$exits" ]; then
        echo "  for (cx = 1; cx <= $n; cx = cx + 1) for (k = 0; k < 4; k = k + 1) begin"
        echo "    #(cx*T + T/2 + k*T/4 + T/20 - \$time);"
        printf '    $display("exit %%0d %%0d'; for g in $exits; do printf ' %s=%%b' $g; done; printf '", cx, k'
        for g in $exits; do printf ', x_%s' $g; done; echo ');'
        echo "  end"
    fi
    echo "  #($((n + 2))*T - \$time); \$finish;"
    echo "end"
    echo "endmodule"
}
for k in $groups; do
    seq=($(debruijn ${k%[sx]}))
    tb $k > tb_$k.v
    iverilog -gspecify -o tb_$k.vvp tb_$k.v $top/views/hp12t.v >> iverilog.log 2>&1 && vvp -n tb_$k.vvp > exp_$k.txt 2>>iverilog.log \
        || stop "Verilog pipeline did not run (${d#$top/}/iverilog.log)"
    # a model's ERROR line (e.g. a DC pulse while PC is not low) means the pipeline is misclocked
    ! grep -q ERROR exp_$k.txt || stop "Verilog pipeline: $(grep -m1 ERROR exp_$k.txt | tr '\t' ' ')"
done

# ---- the ngspice deck: one circuit per input count, sourced in turn by phase.cir ------------
pwl() {   # pwl BITS SWITCH_PS: 0/1 per cycle, switching at c*T + SWITCH_PS, one line a cycle
    awk -v b=$1 -v f=$2 -v T=$Tp 'BEGIN{printf "PWL(0 0"; for (c = 0; c < length(b); c++)
        printf "\n+ %dp %s %dp %s", c*T + f, (c ? substr(b, c, 1) : 0), c*T + f + 100, substr(b, c + 1, 1); print ")"}'
}
circuit() {   # circuit GROUP
    local k=$1 g i ins drv=$(driver ${ing[$1]%% *}) dc0= dc1=
    [ $drv = adbuf_1 ] || { dc0="dc0 "; dc1="dc1 "; }
    echo "* 2N-2N2P phase bench, corner $corner, $k-input gates"
    echo ".lib $SPICELIB $corner"
    echo ".include $top/build/ext/hp12t__$drv.pex.spice"
    for g in ${ing[$k]} $([ $k = 2x ] && echo $exits); do [ "$g" = $drv ] && [ -z "$only_pex" ] || echo ".include $(pex $g)"; done
    echo ".temp $temp"
    echo ".option gmin=1e-15"
    echo ".param VPC=$vpc T=${T}n"
    for i in 0 1 2 3; do echo "VPC$i pc$i 0 PULSE(0 {VPC} {$i*T/4} {T/4} {T/4} {T/4} {T})"; done
    echo "VPWR vpwr 0 {VPC}"
    [ $drv = adbuf_1 ] || for i in 0 1; do echo "VDC$i dc$i 0 $(dcpulse $i $T $vpc)"; done
    for ((i = 0; i < ${k%[sx]}; i++)); do
        echo "Vs$i s$i 0 $(pwl $(bits $i "${seq[@]}") $((Tp * 6 / 10)))"
        echo "Bi$i i$i 0 V = v(s$i) * v(pc3)"
        echo "Bi${i}n i${i}n 0 V = (1 - v(s$i)) * v(pc3)"
        echo "Xd$i i$i i${i}n pc0 ${dc0}d$i d${i}n 0 vpwr vpwr 0 hp12t__$drv"
        echo "Cd$i d$i 0 3f"
        echo "Cd${i}n d${i}n 0 3f"
    done
    if [ $k = 2x ]; then   # s2d input: cycle c carries the code of cycle c-1
        echo "Vst st0 0 $(pwl 0$(bits 0 "${seq[@]}") $((Tp / 20)))"
        echo "Bst st 0 V = v(st0) * $vpc"
    fi
    for g in ${ing[$k]}; do
        read cx cxn <<< "${load[$g]}"
        echo "* $g loads X ${cx} fF, X_N ${cxn} fF (${LOADS#$top/}); copy e_ has no disturbance"
        ins=st; [ $g = s2d_1 ] || { ins=; for ((i = 0; i < ${gin[$g]}; i++)); do ins+="d$i d${i}n "; done; }
        for copy in "" e_; do
            echo "Vm_$copy$g pc1 pc1_$copy$g 0"
            echo "X_$copy$g $ins pc1_$copy$g ${dc1}x_$copy$g xn_$copy$g 0 vpwr vpwr 0 $(sub $g)"
            echo "C_x_$copy$g x_$copy$g 0 ${cx}f"
            echo "C_xn_$copy$g xn_$copy$g 0 ${cxn}f"
        done
        if [ $corner = tt ]; then   # b_: equal 5 fF loads, for the rise mismatch
            echo "X_b_$g $ins pc1 ${dc1}x_b_$g xn_b_$g 0 vpwr vpwr 0 $(sub $g)"
            echo "C_x_b_$g x_b_$g 0 5f"
            echo "C_xn_b_$g xn_b_$g 0 5f"
        fi
        # 10 uA into each rail in the last sixteenth of every hold, when the inputs have fallen
        echo "I_x_$g 0 x_$g PULSE(0 ${IDIST}u {11*T/16} 10p 10p {T/16 - 20p} {T})"
        echo "I_xn_$g 0 xn_$g PULSE(0 ${IDIST}u {11*T/16} 10p 10p {T/16 - 20p} {T})"
    done
    [ $k = 2x ] && for g in $exits; do
        echo "X_$g d0 d0n x_$g 0 vpwr vpwr 0 $(sub $g)"
        echo "C_x_$g x_$g 0 ${load[$g]%% *}f"
    done
    echo ".end"
}
half=$(awk -v v=$vpc 'BEGIN{print v/2}')
# Every measurement of a circuit is taken from its waveforms written once (wrdata, one time
# column) by one awk pass (meas_all), not by ngspice's meas: thousands of meas commands each
# scan the whole vectors, and took most of the session. A line of g<k>.meas asks for
#   find NAME VEC T             the value of VEC at T (linear interpolation, as meas find)
#   cross NAME TRIGVEC TD DIR TARGVEC DIR   from TRIGVEC's first DIR (rise|fall) crossing of
#                               VPC/2 after TD to TARGVEC's first DIR crossing after TD
#   integ NAME VEC T0 T1        the trapezoid integral of VEC from T0 to T1 (as meas integ)
# (times in ps) and meas_all prints "name = value" as ngspice's meas does.
measures() {   # measures GROUP: tran, the waveforms it needs and its measurement list g<k>.meas
    local k=$1 n=${#seq[@]} c g r th tl tf tr te0 te1 first1 reset_cyc bits_a vecs saves
    vecs="v(pc1)"; saves=
    for g in ${ing[$k]}; do vecs+=" v(x_$g) v(xn_$g) v(x_e_$g) v(xn_e_$g) p_$g"; saves+=" i(Vm_e_$g)"; done
    [ $corner = tt ] && for g in ${ing[$k]}; do vecs+=" v(x_b_$g) v(xn_b_$g)"; done
    [ $k = 2x ] && for g in $exits; do vecs+=" v(d0) v(d0n) v(x_$g)"; done
    echo "save $(sed 's/ p_[^ ]*//g' <<< "$vecs")$saves"
    echo "tran $([ $k = 2x ] && echo 20p || echo 100p) $(((n + 2) * T))n"
    for g in ${ing[$k]}; do echo "let p_$g = v(pc1) * i(Vm_e_$g)"; done
    echo "wrdata g$k.dat $vecs"
    {
    if [ $k = 2x ]; then
        # exit cell: first set (first rise of d0) and first reset (the rise of d0n that follows it)
        # (code k of the sequence reaches the driver outputs in cycle k+1)
        bits_a=$(bits 0 "${seq[@]}")
        first1=$(expr index "$bits_a" 1); reset_cyc=$(awk -v b=$bits_a -v f=$first1 'BEGIN{for(i=f+1;i<=length(b);i++) if(substr(b,i,1)=="0"){print i; exit}}')
        for g in $exits; do
            echo "cross s_$g v(d0) 0 rise v(x_$g) rise"
            echo "cross z_$g v(d0n) $((reset_cyc * Tp)) rise v(x_$g) fall"
        done
    fi
    for ((c = 1; c <= n; c++)); do
        th=$((c*Tp + 5*Tp/8)); tl=$((c*Tp + 3*Tp/4 - 100)); tf=$((c*Tp + 3*Tp/4))
        tr=$(((c+1)*Tp + Tp/4 - Tp/20)); te0=$((c*Tp + Tp/4)); te1=$(((c+1)*Tp + Tp/4))
        for g in ${ing[$k]}; do
            for r in x xn; do
                echo "find h_${g}_${r}_$c v(${r}_$g) $th"
                echo "find l_${g}_${r}_$c v(${r}_$g) $tl"
                echo "find r_${g}_${r}_$c v(${r}_$g) $tr"
            done
            # times on the rail that the model raises in this cycle
            r=$(awk -v c=$c -v g=$g '$1 == "hold" && $2 == c {for (i = 3; i <= NF; i++) if (index($i, g "=") == 1) print (substr($i, length(g) + 2, 1) == 1 ? "x" : "xn")}' exp_$k.txt)
            echo "cross f_${g}_$c v(pc1) $tf fall v(${r}_e_$g) fall"
            echo "cross t_${g}_$c v(pc1) $te0 rise v(${r}_e_$g) rise"
            [ $corner = tt ] && echo "cross b_${g}_$c v(pc1) $te0 rise v(${r}_b_$g) rise"
            echo "integ e_${g}_$c p_$g $te0 $te1"
        done
        [ $k = 2x ] && for g in $exits; do
            for i in 0 1 2 3; do echo "find q_${g}_${c}_$i v(x_$g) $((c*Tp + Tp/2 + i*Tp/4 + Tp/20))"; done
        done
    done
    } > g$k.meas
    echo "destroy all"
    echo "remcirc"
}
# meas_all GROUP: every measurement of g<k>.meas from g<k>.dat
meas_all() {
    awk -v half=$half '
    FNR == 1 && FILENAME ~ /dat$/ {for (i = 1; i <= NF; i++) col[$i] = i; next}
    FILENAME ~ /dat$/ {n++; t[n] = $1 * 1e12; for (i = 2; i <= NF; i++) w[i, n] = $i; next}
    {q[++m] = $0}
    function at(c, x,   lo, hi, md) {   # value of column c at time x (ps)
        lo = 1; hi = n; if (x <= t[1]) return w[c, 1]; if (x >= t[n]) return w[c, n]
        while (hi - lo > 1) {md = int((lo + hi) / 2); if (t[md] <= x) lo = md; else hi = md}
        return w[c, lo] + (w[c, hi] - w[c, lo]) * (x - t[lo]) / (t[hi] - t[lo])
    }
    function first(x,   lo, hi, md) {   # first index with t >= x
        lo = 1; hi = n; if (x <= t[1]) return 1
        while (hi - lo > 1) {md = int((lo + hi) / 2); if (t[md] < x) lo = md; else hi = md}
        return hi
    }
    function cross(c, td, dir,   i, a, b) {   # first dir crossing of half after td (ps), or ""
        for (i = first(td); i < n; i++) {
            a = w[c, i]; b = w[c, i + 1]
            if ((dir == "rise" && a < half && b >= half) || (dir == "fall" && a > half && b <= half))
                return t[i] + (half - a) / (b - a) * (t[i + 1] - t[i])
        }
        return ""
    }
    END {
        for (j = 1; j <= m; j++) {
            split(q[j], f, " ")
            if (f[1] == "find") printf "%s = %.9e\n", f[2], at(col[f[3]], f[4])
            else if (f[1] == "integ") {
                i0 = first(f[4]); i1 = first(f[5]) - 1
                s = (t[i0] - f[4]) * (at(col[f[3]], f[4]) + w[col[f[3]], i0]) / 2
                for (i = i0; i < i1; i++) s += (t[i + 1] - t[i]) * (w[col[f[3]], i] + w[col[f[3]], i + 1]) / 2
                s += (f[5] - t[i1]) * (w[col[f[3]], i1] + at(col[f[3]], f[5])) / 2
                printf "%s = %.9e\n", f[2], s * 1e-12
            } else if (f[1] == "cross") {
                a = cross(col[f[3]], f[4], f[5]); b = cross(col[f[6]], f[4], f[7])
                if (a != "" && b != "") printf "%s = %.9e\n", f[2], (b - a) * 1e-12
            }
        }
    }' g$1.dat g$1.meas
}
{
echo "* 2N-2N2P phase bench, corner $corner: the circuits g<inputs>.cir one after another"
echo ".control"
echo "set wr_singlescale"
echo "set wr_vecnames"
for k in $groups; do
    seq=($(debruijn ${k%[sx]}))
    circuit $k > g$k.cir
    echo "source g$k.cir"
    measures $k
done
echo "quit"
echo ".endc"
echo ".end"
} > phase.cir
t0=$(date +%s); ngspice -b phase.cir > ngspice.log 2>&1; secs=$(( $(date +%s) - t0 ))
# every "name = value" once, for the tables below
for k in $groups; do [ -s g$k.dat ] && meas_all $k; done | awk '{n = tolower($1); if (n ~ /^[a-z][a-z0-9_]*$/) print n, $3}' > meas.txt
grep -q -E '^[hq]_' meas.txt || stop "ngspice produced no measurements (${d#$top/}/ngspice.log)"

# ---- the tables, one row per cycle, and the report ---------------------------------------------
mkdir -p $top/build/reports; rep=$top/build/reports/phase_${corner}.md
[ -n "$only" ] && rep=$d/phase.md
{
echo "# 2N-2N2P phase proof, corner $corner (PC amplitude $vpc V, $temp C, T = $T ns)"
echo
echo "Made by \`bench/phase.sh $corner\` (run by \`make check\`) on extracted netlists with parasitics;"
echo "ngspice session ${secs} s. Loads: 0..10 fF per rail drawn once from a seed (${LOADS#$top/});"
echo "the figures of every cycle in build/bench/phase_$corner/*.tsv. Swing = lowest high rail at mid-hold over all cycles;"
echo "low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end"
echo "of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from"
echo "PC1 over one period per input code (mean over the cycles of that code; the code is an integer"
echo "whose bit i is input i in port order, A or A1 = bit 0). At tt, t_rise mismatch = |tX - tXN| / max"
echo "of a copy with equal 5 fF loads (tX: mean PC1-to-X time over the cycles where X rises)."
echo
echo "| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | t_rise mismatch | energy per code (fJ) |"
echo "|---|---|---|---|---|---|---|---|"
} > $rep
# specify CELL PIN: the Verilog specify (PIN => X) = (rise, fall) of CELL, in ps
specify() { awk -v m="hp12t__$1" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n "s/.*($2 => X) = (\([0-9]*\), \([0-9]*\)).*/\1 \2/p"; }
# the awk functions of the tables: a measurement as a number, or "" when ngspice did not write it
# (or wrote no number); a figure or '-'
fns='function m(k) { return (k in M && M[k] ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) ? M[k] + 0 : "" }
     function ns(t) { return t == "" ? "-" : sprintf("%.3f", t * 1e9) }
     function ps(t) { return t ~ /^[0-9]+$/ ? sprintf("%.3f", t / 1000) : "-" }
     function fig(x, f) { return x == "" ? "-" : sprintf(f, x) }'
noloads
for g in $gates; do
    k=${grp[$g]}; seq=($(debruijn ${k%[sx]})); n=${#seq[@]}
    # per cycle: the logic at mid-hold against the model, the model back at 00 after the wait,
    # the high rail at mid-hold and the low rail at the end of hold (fractions of the PC
    # amplitude), the higher rail at the end of the wait; the means and the energy per code
    # for the report: a mean over cycles with one missing is '-'
    awk -v g=$g -v n=$n -v v=$vpc -v seq="${seq[*]}" -v ni=${gin[$g]} -v spec="$([ -n "$spec" ] && specify $g PC)" \
        -v withspec=$spec -v trise=$(trise $g && echo 1) "$fns"'
        FILENAME == "meas.txt" {M[$1] = $2; next}
        $1 == "hold" || $1 == "resid" {for (i = 3; i <= NF; i++) if (index($i, g "=") == 1) E[$1, $2] = substr($i, length(g) + 2)}
        END {
            split(seq, s, " "); h = v / 2
            for (c = 1; c <= n; c++) {
                hx = m("h_" g "_x_" c); hxn = m("h_" g "_xn_" c); e = E["hold", c]; er = E["resid", c]
                got = (hx == "" || hxn == "") ? "-" : (hx > h) "" (hxn > h)
                hi = got == "-" ? "" : hx > hxn ? hx : hxn
                lo = got == "-" ? "" : m("l_" g (hx > hxn ? "_xn_" : "_x_") c)
                rx = m("r_" g "_x_" c); rxn = m("r_" g "_xn_" c); re = (rx == "" || rxn == "") ? "" : rx > rxn ? rx : rxn
                row[c] = sprintf("hp12t__%s\t%d\t%s\t%s\t%s\t%s\t%s\t%s", g, c, e == "" ? "-" : e, got,
                                 (got == "-" || e !~ /^[01][01]$/) ? "-" : (got != e) + 0, er ~ /^[01][01]$/ ? (er != "00") + 0 : "-",
                                 fig(hi == "" ? "" : hi / v, "%.6g"), fig(lo == "" ? "" : lo / v, "%.6g"))
                printf "hp12t__%s\t%d\t%s\n", g, c, fig(re, "%.6g") >> "residual.tsv"
                if (hi == "") nsw = 1; else if (c == 1 || hi < sw) sw = hi
                if (lo == "") nlo = 1; else if (lo > lw) lw = lo   # from 0 V: a rail below ground holds
                if (re == "") nre = 1; else if (re > rw) rw = re   # no charge: the report says 0.000 V
                t = m("t_" g "_" c); if (t == "") nts = 1; else ts += t
                t = m("f_" g "_" c); if (t == "") nfs = 1; else fs += t
                t = m("b_" g "_" c)
                if (e == "10") { if (t == "") nbx = 1; else { bx += t; cbx++ } }
                if (e == "01") { if (t == "") nbxn = 1; else { bxn += t; cbxn++ } }
                code = ni == 1 ? s[c] % 2 : s[c]; t = m("e_" g "_" c); ec[code]++; if (t == "") eb[code] = 1; else es[code] += t
            }
            tr = nts ? "-" : sprintf("%.3f", ts / n * 1e9); tf = nfs ? "-" : sprintf("%.3f", fs / n * 1e9)
            split(spec, a, " ")
            for (c = 1; c <= n; c++) print row[c] (withspec ? "\t" tr "\t" ps(a[1]) "\t" tf "\t" ps(a[2]) : "") >> "phase.tsv"
            tx = (nbx || !cbx) ? "" : bx / cbx * 1e9; txn = (nbxn || !cbxn) ? "" : bxn / cbxn * 1e9
            mis = (tx == "" || txn == "" || tx <= 0 || txn <= 0) ? "-" : sprintf("%.4f", (tx > txn ? tx - txn : txn - tx) / (tx > txn ? tx : txn))
            if (trise) printf "hp12t__%s\t%d\t%s\t%s\t%s\n", g, n, fig(tx, "%.3f"), fig(txn, "%.3f"), mis >> "trise.tsv"
            for (code = 0; code < 16; code++) if (code in ec) en = en (en == "" ? "" : " ") code ": " (eb[code] ? "-" : sprintf("%.2f", es[code] / ec[code] * 1e15))
            sw = nsw ? "-" : sprintf("%.3f (%.1f%%)", sw, 100 * sprintf("%.3f", sw) / v)
            printf "| hp12t__%s | %s | %s | %s | %s | %s | %s | %s |\n", g, sw, nlo ? "-" : sprintf("%.3f", lw), nre ? "-" : sprintf("%.3f", rw), tr, tf, mis, en
        }' meas.txt exp_$k.txt >> $rep
done
for g in $exits; do
    # X at four points of every cycle: its distance from the model's rail, a fraction of the PC
    # amplitude; the first set (A to X) and reset (A_N to X) times
    awk -v g=$g -v v=$vpc -v spec="$([ -n "$spec" ] && specify $g A)" -v withspec=$spec "$fns"'
        FILENAME == "meas.txt" {M[$1] = $2; next}
        $1 == "exit" {for (i = 4; i <= NF; i++) if (index($i, g "=") == 1) {c[++n] = $2; p[n] = $3; e[n] = substr($i, length(g) + 2)}}
        END {
            ts = ns(m("s_" g)); tz = ns(m("z_" g)); split(spec, a, " ")
            for (i = 1; i <= n; i++) {
                x = m("q_" g "_" c[i] "_" p[i])
                off = (x == "" || e[i] !~ /^[01]$/) ? "" : e[i] == 1 ? 1 - x / v : x / v
                printf "hp12t__%s\t%d\t%d\t%s\t%s%s\n", g, c[i], p[i], e[i], fig(off, "%.6g"),
                       (withspec ? "\t" ts "\t" ps(a[1]) "\t" tz "\t" ps(a[2]) : "") >> "exit.tsv"
            }
            printf "| hp12t__%s (exit: static X held through all four phases; A to X set %s ns, A_N to X reset %s ns) | | | | | | | |\n", g, ts, tz
        }' meas.txt exp_2x.txt >> $rep
done
verdicts
