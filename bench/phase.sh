#!/bin/bash
# Phase proof of the 2N-2N2P cells on Magic-extracted netlists with parasitics, one ngspice
# session per corner. Four-phase trapezoidal power clock PC0..PC3 (period T, each quarter
# ramp-up / hold / ramp-down / wait). Ideal dual-rail inputs on PC3 feed real hp12t__adbuf_1
# driver stages on PC0 (one per input), whose outputs drive each gate under test on PC1 (s2d_1
# gets a static input; d2s_1 reads a driver directly). X and X_N carry seeded random loads of
# 0..10 fF. Each gate is there twice: one copy takes the hold disturbance below, the other (e_)
# gives the PC-to-output times and the energy.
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
# Verdicts per gate: phase_<corner> (logic, swing, low rail, specify delays), residual_<corner>
# (the reset bound alone: the plain gates miss it at ff and sf, tests/unmet.txt) and at tt
# trise_tt.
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
RESIDUAL=0.75            # V: the former high rail keeps about |Vtp| after PC falls
TRISE_MISMATCH=0.05      # issue 9: X and X_N rise alike from PC1 at equal loads (tt)
SEED=20261216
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
        local want=$(ports $1) got=$(grep -m1 -i "^\.subckt hp12t__$1 " $only_pex | cut -d' ' -f3-)
        [ "$(tr ' ' '\n' <<< "$got" | sort | xargs)" = "$(tr ' ' '\n' <<< "$want" | sort | xargs)" ] \
            || { echo "FAIL phase_$corner hp12t__$1: damaged copy's ports '$got', Verilog header '$want'" >&2; return 1; }
        sed "s/^\.subckt hp12t__$1 .*/.subckt hp12t__$1_dut $want/I" $only_pex > dut.spice; echo $d/dut.spice
    else echo $top/build/ext/hp12t__$1.pex.spice; fi
}
declare -A gin=() grp=() ing=()
for g in $gates; do gin[$g]=$(ninputs $g); grp[$g]=$(group $g); ing[${grp[$g]}]+="$g "; done
[ -n "$exits" ] && ing[2x]+=""   # d2s_1 alone still needs the entry/exit circuit
groups=$(printf '%s\n' "${!ing[@]}" | sort -n)
# by input count, each group one circuit
gates=$(for k in $groups; do echo ${ing[$k]}; done)
if [ -z "$only_pex" ]; then for g in $gates $exits; do
    got=$(grep -m1 -i "^\.subckt hp12t__$g " $(pex $g) | cut -d' ' -f3-); want=$(ports $g)
    [ "$got" = "$want" ] || { echo "FAIL phase_$corner hp12t__$g: netlist ports '$got', Verilog header '$want'"; exit 0; }
done; fi
# de Bruijn B(2^n, 2) plus wrap: the Lyndon words of length 1 and 2 in order, then code 0
debruijn() { awk -v k=$((1 << $1)) 'BEGIN{for (a = 0; a < k; a++) {s = s a " "; for (b = a + 1; b < k; b++) s = s a " " b " "} print s 0}'; }
# bits BITNO CODES...: input BITNO's value per cycle as a 0/1 string
bits() { local i=$1 s= c; shift; for c; do s+=$((c >> i & 1)); done; echo $s; }
cap() { awk -v s=$1 'BEGIN{srand(s); printf "%.2f", 10*rand()}'; }
declare -A load=()
# each gate's seed comes from its name, so a gate added to the library moves no other's loads
for g in $gates; do i=$(cksum <<< "$g" | cut -d' ' -f1); load[$g]="$(cap $((SEED + 2*i))) $(cap $((SEED + 2*i + 1)))"; done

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
        || { echo "FAIL phase_$corner: Verilog pipeline did not run (${d#$top/}/iverilog.log)"; exit 0; }
    # a model's ERROR line (e.g. a DC pulse while PC is not low) means the pipeline is misclocked
    ! grep -q ERROR exp_$k.txt || { echo "FAIL phase_$corner: Verilog pipeline: $(grep -m1 ERROR exp_$k.txt)"; exit 0; }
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
        echo "* $g loads X ${cx} fF, X_N ${cxn} fF (seed $SEED); copy e_ has no disturbance"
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
        echo "C_x_$g x_$g 0 $(cap $SEED)f"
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
# every "name = value" once, for the judges below
for k in $groups; do [ -s g$k.dat ] && meas_all $k; done | awk '{n = tolower($1); if (n ~ /^[a-z][a-z0-9_]*$/) print n, $3}' > meas.txt
m() { awk -v k="$1" '$1 == k {print $2; exit}' meas.txt; }
grep -q -E '^[hq]_' meas.txt || { echo "FAIL phase_$corner: ngspice produced no measurements (${d#$top/}/ngspice.log)"; exit 0; }

# ---- judge every cycle and write the table ---------------------------------------------------
mkdir -p $top/build/reports; rep=$top/build/reports/phase_${corner}.md
[ -n "$only" ] && rep=$d/phase.md
{
echo "# 2N-2N2P phase proof, corner $corner (PC amplitude $vpc V, $temp C, T = $T ns)"
echo
echo "Made by \`bench/phase.sh $corner\` (run by \`make check\`) on extracted netlists with parasitics;"
echo "ngspice session ${secs} s. Loads: seeded random 0..10 fF per rail (seed $SEED, values in"
echo "build/bench/phase_$corner/g*.cir). Swing = lowest high rail at mid-hold over all cycles;"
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
for g in $gates; do
    k=${grp[$g]}; seq=($(debruijn ${k%[sx]})); n=${#seq[@]}
    # one awk judges all cycles: SWING LOW RES T_RISE T_FALL ENERGY|BAD|BAD_RESIDUAL|TX TXN MISMATCH
    IFS='|' read -r vals bad badr tmis <<< "$(awk -v g=$g -v n=$n -v v=$vpc -v b=$RESIDUAL -v seq="${seq[*]}" -v ni=${gin[$g]} '
        FILENAME == "meas.txt" {M[$1] = $2; next}
        $1 == "hold" || $1 == "resid" {for (i = 3; i <= NF; i++) if (index($i, g "=") == 1) E[$1, $2] = substr($i, length(g) + 2)}
        function has(k) {return (k in M)}
        END {
            split(seq, s, " "); swing = 9; low = 0; res = 0
            for (c = 1; c <= n; c++) {
                p = g "_x_" c; q = g "_xn_" c
                if (!(has("h_" p) && has("h_" q) && has("l_" p) && has("l_" q) && has("r_" p) && has("r_" q))) {bad = bad " cycle " c ": no measurement;"; continue}
                hx = M["h_" p]; hxn = M["h_" q]; rx = M["r_" p]; rxn = M["r_" q]
                got = (hx > v/2) "" (hxn > v/2)
                if (got != E["hold", c]) bad = bad " cycle " c ": hold X/X_N=" got " model " E["hold", c] ";"
                if (E["resid", c] != "00") bad = bad " cycle " c ": model not reset (" E["resid", c] ");"
                hi = hx > hxn ? hx : hxn; lo = hx > hxn ? M["l_" q] : M["l_" p]
                if (hi < 0.95*v) bad = bad " cycle " c ": high rail " hi " V < 95%;"
                if (lo > 0.10*v) bad = bad " cycle " c ": low rail " lo " V > 10% (floats in hold?);"
                if (rx > b || rxn > b) {nr++; if (nr <= 3) badr = badr " cycle " c ": " (rx > rxn ? rx : rxn) " V > " b " V;"}
                if (hi < swing) swing = hi; if (lo > low) low = lo; if (rx > res) res = rx; if (rxn > res) res = rxn
                if (has("t_" g "_" c)) {ts += M["t_" g "_" c]; tn++}
                if (has("f_" g "_" c)) {fs += M["f_" g "_" c]; fn++}
                if (has("b_" g "_" c) && E["hold", c] == "10") {bx += M["b_" g "_" c]; nbx++}
                if (has("b_" g "_" c) && E["hold", c] == "01") {bxn += M["b_" g "_" c]; nbxn++}
                code = ni == 1 ? s[c] % 2 : s[c]; es[code] += M["e_" g "_" c]; ec[code]++
            }
            for (code = 0; code < 16; code++) if (code in ec) en = en sprintf("%d: %.2f ", code, es[code]/ec[code]*1e15)
            if (nr) badr = " residual over the bound in " nr " of " n " cycles, first:" badr
            tx = nbx ? bx/nbx*1e9 : -1; txn = nbxn ? bxn/nbxn*1e9 : -1
            tm = (tx > 0 && txn > 0) ? sprintf("%.3f %.3f %.4f", tx, txn, (tx > txn ? tx - txn : txn - tx) / (tx > txn ? tx : txn)) : "- - -"
            printf "%.3f %.3f %.3f %.3f %.3f %s|%s|%s|%s\n", swing, low, res, tn ? ts/tn*1e9 : -1, fn ? fs/fn*1e9 : -1, en, bad, badr, tm
        }' meas.txt exp_$k.txt)"
    read swing low res trise tfall en <<< "$vals"
    # typical corner: the Verilog specify (PC => X) = (rise, fall) must be within 10% of these
    if [ $corner = tt ] && [ -z "$only" ]; then
        spec=$(awk -v m="hp12t__$g" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n 's/.*(PC => X) = (\([0-9]*\), \([0-9]*\)).*/\1 \2/p')
        awk -v s="$spec" -v r=$trise -v f=$tfall 'BEGIN{split(s,a," "); exit !(a[1]>0 && a[2]>0 &&
            a[1]/1000 <= 1.1*r && a[1]/1000 >= 0.9*r && a[2]/1000 <= 1.1*f && a[2]/1000 >= 0.9*f)}' \
            || bad+=" Verilog specify (PC => X) = ($spec) ps, simulated rise $trise ns fall $tfall ns (over 10%);"
    fi
    read tx txn mis <<< "$tmis"
    printf '| %s | %.3f (%.1f%%) | %.3f | %.3f | %s | %s | %s | %s |\n' hp12t__$g $swing $(awk -v s=$swing -v v=$vpc 'BEGIN{print 100*s/v}') $low $res $trise $tfall "$mis" "$en" >> $rep
    if [ -z "$bad" ]; then echo "PASS phase_$corner hp12t__$g $n cycles: swing $swing V, low $low V, t_rise $trise ns, t_fall $tfall ns"
    else echo "FAIL phase_$corner hp12t__$g:${bad:0:400}"; fi
    if [ -z "$badr" ]; then echo "PASS residual_$corner hp12t__$g: highest rail after reset $res V (<= $RESIDUAL V) in $n cycles"
    else echo "FAIL residual_$corner hp12t__$g: highest rail after reset $res V;${badr:0:300}"; fi
    [ $corner = tt ] && [[ $g == ad* ]] || continue
    if awk -v m=$mis -v l=$TRISE_MISMATCH 'BEGIN{exit !(m != "-" && m <= l)}'; then
        echo "PASS trise_tt hp12t__$g: t_rise mismatch $mis (<= $TRISE_MISMATCH; X $tx ns, X_N $txn ns, 5 fF each)"
    else echo "FAIL trise_tt hp12t__$g: t_rise mismatch $mis (> $TRISE_MISMATCH; X $tx ns, X_N $txn ns, 5 fF each)"; fi
done
seq=($(debruijn 2)); n=${#seq[@]}
for g in $exits; do
    bad=
    while read -r _ c k rest; do
        e=${rest#*=}; v=$(m q_${g}_${c}_$k)
        awk -v v=$v -v e=$e -v d=$vpc 'BEGIN{exit !(v != "" && (e==1 ? v>=0.9*d : v<=0.1*d))}' || bad+=" cycle $c point $k: X=$v model $e;"
    done < <(grep '^exit' exp_2x.txt)
    ts=$(awk -v x=$(m s_$g) 'BEGIN{printf "%.3f", x*1e9}'); tz=$(awk -v x=$(m z_$g) 'BEGIN{printf "%.3f", x*1e9}')
    if [ $corner = tt ] && [ -z "$only" ]; then
        spec=$(awk -v m="hp12t__$g" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n 's/.*(A => X) = (\([0-9]*\), \([0-9]*\)).*/\1 \2/p')
        awk -v s="$spec" -v r=$ts -v f=$tz 'BEGIN{split(s,a," "); exit !(a[1]>0 && a[2]>0 &&
            a[1]/1000 <= 1.1*r && a[1]/1000 >= 0.9*r && a[2]/1000 <= 1.1*f && a[2]/1000 >= 0.9*f)}' \
            || bad+=" Verilog specify (A => X) = ($spec) ps, simulated set $ts ns reset $tz ns (over 10%);"
    fi
    echo "| hp12t__$g (exit: static X held through all four phases; A to X set $ts ns, A_N to X reset $tz ns) | | | | | | | |" >> $rep
    [ -z "$bad" ] && echo "PASS phase_$corner hp12t__$g holds X = model at 4 points of $n cycles; set $ts ns, reset $tz ns" \
                  || echo "FAIL phase_$corner hp12t__$g:${bad:0:400}"
done
