#!/bin/bash
# Phase proof of the 2N-2N2P cells on Magic-extracted netlists with parasitics, one ngspice
# session per corner. Four-phase trapezoidal power clock PC0..PC3 (period T, each quarter
# ramp-up / hold / ramp-down / wait). Ideal dual-rail inputs on PC3 feed real hp12t__adbuf_1
# driver stages on PC0, whose outputs drive each gate under test on PC1 (s2d_1 gets a static
# input; d2s_1 reads a driver directly). X and X_N carry seeded random loads of 0..10 fF.
# Each gate is there twice: one copy takes the hold disturbance below, the other (e_) gives
# the PC-to-output times and the energy.
# The input codes follow a de Bruijn sequence: every code and every pair of consecutive codes.
# Checked in every cycle, against the Verilog model (views/hp12t.v, run in iverilog):
#   evaluate+hold: the logic value at mid-hold;
#   hold:  high rail >= 95% of the PC amplitude at mid-hold; low rail <= 10% at the end of
#          hold, after 10 uA has flowed into each rail for T/16 while the inputs are back at
#          zero (only the cross-coupled nfet holds it: a floating rail charges up);
#   reset: what is left on each rail at the end of the wait phase <= RESIDUAL (0.75 V: the
#          rail that was high follows PC down only to about the pfet threshold).
#   d2s_1: X against the model at four points of every cycle, within 10% of a rail.
# Writes build/reports/phase_<corner>.md (make reports copies it to reports/) (swing, residual, PC-rise-to-output time, energy per code).
# Usage: bench/phase.sh tt|ss [CELL PEX_NETLIST]  (the second form benches a damaged copy)
set -u
corner=$1; only=${2:-}; only_pex=${3:+$(realpath $3)}
case $corner in
    tt) vpc=1.8; temp=25 ;;
    ss) vpc=1.6; temp=100 ;;
    ff) vpc=1.95; temp=-40 ;;
    sf|fs) vpc=1.8; temp=25 ;;
    *) echo "FAIL phase_$corner: no models for corner '$corner' (tt, ss, ff, sf, fs)"; exit 0 ;;
esac
top=$PWD
d=$top/build/bench/phase_${corner}${only:+_$only}; rm -rf $d; mkdir -p $d; cd $d
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
T=40                      # PC period, ns
IDIST=10                 # uA of hold disturbance
RESIDUAL=0.75            # V: the former high rail keeps about |Vtp| after PC falls
SEED=20261216
seq=(0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0)   # de Bruijn B(4,2) + wrap: all 16 code pairs
n=${#seq[@]}; ncyc=$((n + 2))
gates="adbuf_1 adbuf_lvt_1 adand2_1 adand2_lvt_1 ador2_1 s2d_1"
exits="d2s_1"
if [ -n "$only" ]; then gates=; exits=; case $only in *d2s*) exits=${only#hp12t__};; *) gates=${only#hp12t__};; esac; fi
ninputs() { case $1 in adbuf*|s2d*) echo 1;; *) echo 2;; esac; }
# a damaged copy is renamed <cell>_dut so that the clean drivers keep their own netlist
sub() { if [ -n "$only_pex" ]; then echo hp12t__$1_dut; else echo hp12t__$1; fi; }
pex() {
    if [ -n "$only_pex" ]; then sed "s/\bhp12t__$1\b/hp12t__$1_dut/" $only_pex > dut.spice; echo $d/dut.spice
    else echo $top/build/ext/hp12t__$1.pex.spice; fi
}

# ---- expected values: the same pipeline on the Verilog models ------------------------------
bits_a=""; bits_b=""; for c in "${seq[@]}"; do bits_a+=$((c & 1)); bits_b+=$((c >> 1 & 1)); done
{
echo '`timescale 1ps/1ps'
echo "module tb; localparam T = ${T}000; reg [0:$((n-1))] va = $n'b$bits_a, vb = $n'b$bits_b;"
echo "reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0, sa = 0, sb = 0, st = 0; integer ci, ch, cx, k;"
echo "wire ia = sa & pc3, ia_n = !sa & pc3, ib = sb & pc3, ib_n = !sb & pc3;"
echo "wire a, a_n, b, b_n;"
echo "hp12t__adbuf_1 da (.A(ia), .A_N(ia_n), .PC(pc0), .X(a), .X_N(a_n));"
echo "hp12t__adbuf_1 db (.A(ib), .A_N(ib_n), .PC(pc0), .X(b), .X_N(b_n));"
for g in $gates; do
    case $g in
        s2d*) echo "wire x_$g, xn_$g; hp12t__$g u_$g (.A(st), .PC(pc1), .X(x_$g), .X_N(xn_$g));" ;;
        adbuf*) echo "wire x_$g, xn_$g; hp12t__$g u_$g (.A(a), .A_N(a_n), .PC(pc1), .X(x_$g), .X_N(xn_$g));" ;;
        *) echo "wire x_$g, xn_$g; hp12t__$g u_$g (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .X(x_$g), .X_N(xn_$g));" ;;
    esac
done
for g in $exits; do echo "wire x_$g; hp12t__$g u_$g (.A(a), .A_N(a_n), .X(x_$g));"; done
# PCk is 1 between the 50% points of its ramps: (k/4 + 1/8)T to (k/4 + 5/8)T
for k in 0 1 2 3; do echo "initial begin #($k*T/4 + T/8); forever begin pc$k = 1; #(T/2); pc$k = 0; #(T/2); end end"; done
echo "initial for (ci = 0; ci < $ncyc; ci = ci + 1) begin"
echo "  #(ci*T + T/20 - \$time) if (ci >= 1 && ci <= $n) st = va[ci-1];"
echo "  #(ci*T + T*6/10 - \$time) if (ci < $n) begin sa = va[ci]; sb = vb[ci]; end"
echo "end"
echo "initial begin"
echo "  for (ch = 1; ch <= $n; ch = ch + 1) begin"
echo "    #(ch*T + 5*T/8 - \$time);"
printf '    $display("hold %%0d'; for g in $gates; do printf ' %s=%%b%%b' $g; done; printf '", ch'
for g in $gates; do printf ', x_%s, xn_%s' $g $g; done; echo ');'
echo "    #((ch+1)*T + T/4 - T/20 - \$time);"
printf '    $display("resid %%0d'; for g in $gates; do printf ' %s=%%b%%b' $g; done; printf '", ch'
for g in $gates; do printf ', x_%s, xn_%s' $g $g; done; echo ');'
echo "  end"
echo "end"
echo "initial begin"
echo "  for (cx = 1; cx <= $n; cx = cx + 1) for (k = 0; k < 4; k = k + 1) begin"
echo "    #(cx*T + T/2 + k*T/4 + T/20 - \$time);"
printf '    $display("exit %%0d %%0d'; for g in $exits; do printf ' %s=%%b' $g; done; printf '", cx, k'
for g in $exits; do printf ', x_%s' $g; done; echo ');'
echo "  end"
echo "  #(T); \$finish;"
echo "end"
echo "endmodule"
} > tb.v
iverilog -gspecify -o tb.vvp tb.v $top/views/hp12t.v > iverilog.log 2>&1 && vvp -n tb.vvp > exp.txt 2>>iverilog.log \
    || { echo "FAIL phase_$corner: Verilog pipeline did not run (${d#$top/}/iverilog.log)"; exit 0; }

# ---- the ngspice deck ---------------------------------------------------------------------
pwl() {   # pwl BITS SWITCH_FRACTION: 0/1 per cycle, switching at c*T + frac*T
    local bits=$1 f=$2 s="0 0" v c
    for ((c = 0; c < ${#bits}; c++)); do
        v=${bits:c:1}; s+=" $(awk -v c=$c -v f=$f -v T=$T 'BEGIN{print (c+f)*T}')n $([ $c = 0 ] && echo 0 || echo ${bits:c-1:1})"
        s+=" $(awk -v c=$c -v f=$f -v T=$T 'BEGIN{print (c+f)*T + 0.1}')n $v"
    done
    echo "$s"
}
static_a=0${bits_a}                     # s2d input: cycle c carries the code of cycle c-1
cap() { awk -v s=$1 'BEGIN{srand(s); printf "%.2f", 10*rand()}'; }
{
echo "* 2N-2N2P phase bench, corner $corner"
echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
echo ".include $top/build/ext/hp12t__adbuf_1.pex.spice"
for g in $gates $exits; do [ "$g" = adbuf_1 ] && [ -z "$only_pex" ] || echo ".include $(pex $g)"; done
echo ".temp $temp"
echo ".option gmin=1e-15"
echo ".param VPC=$vpc T=${T}n"
for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 {VPC} {$k*T/4} {T/4} {T/4} {T/4} {T})"; done
echo "VPWR vpwr 0 {VPC}"
echo "Vsa sa 0 PWL($(pwl $bits_a 0.6))"
echo "Vsb sb 0 PWL($(pwl $bits_b 0.6))"
echo "Bia ia 0 V = v(sa) * v(pc3)"
echo "Bian ian 0 V = (1 - v(sa)) * v(pc3)"
echo "Bib ib 0 V = v(sb) * v(pc3)"
echo "Bibn ibn 0 V = (1 - v(sb)) * v(pc3)"
echo "Xda ia ian pc0 a an 0 vpwr vpwr 0 hp12t__adbuf_1"
echo "Xdb ib ibn pc0 b bn 0 vpwr vpwr 0 hp12t__adbuf_1"
echo "Cda a 0 3f"
echo "Cdan an 0 3f"
echo "Cdb b 0 3f"
echo "Cdbn bn 0 3f"
echo "Vst st0 0 PWL($(pwl $static_a 0.05))"
echo "Bst st 0 V = v(st0) * $vpc"
i=0
for g in $gates; do
    i=$((i+1))
    cx=$(cap $((SEED + 2*i))); cxn=$(cap $((SEED + 2*i + 1)))
    echo "* $g loads X ${cx} fF, X_N ${cxn} fF (seed $SEED); copy e_ has no disturbance"
    for copy in "" e_; do
        ins="a an b bn"; case $g in s2d*) ins=st;; adbuf*) ins="a an";; esac
        echo "Vm_$copy$g pc1 pc1_$copy$g 0"
        echo "X_$copy$g $ins pc1_$copy$g x_$copy$g xn_$copy$g 0 vpwr vpwr 0 $(sub $g)"
        echo "C_x_$copy$g x_$copy$g 0 ${cx}f"
        echo "C_xn_$copy$g xn_$copy$g 0 ${cxn}f"
    done
    # 10 uA into each rail in the last sixteenth of every hold, when the inputs have fallen
    echo "I_x_$g 0 x_$g PULSE(0 ${IDIST}u {11*T/16} 10p 10p {T/16 - 20p} {T})"
    echo "I_xn_$g 0 xn_$g PULSE(0 ${IDIST}u {11*T/16} 10p 10p {T/16 - 20p} {T})"
done
for g in $exits; do
    echo "X_$g a an x_$g 0 vpwr vpwr 0 $(sub $g)"
    echo "C_x_$g x_$g 0 $(cap $SEED)f"
done
echo ".control"
echo "tran 20p $((ncyc * T))n"
# exit cell: first set (first rise of a) and first reset (the rise of an that follows it)
# (code k of the sequence reaches the driver outputs in cycle k+1)
first1=$(expr index "$bits_a" 1); reset_cyc=$(awk -v b=$bits_a -v f=$first1 'BEGIN{for(i=f+1;i<=length(b);i++) if(substr(b,i,1)=="0"){print i; exit}}')
for g in $exits; do
    echo "meas tran s_$g trig v(a) val=$(awk -v v=$vpc 'BEGIN{print v/2}') rise=1 targ v(x_$g) val=$(awk -v v=$vpc 'BEGIN{print v/2}') rise=1"
    echo "meas tran z_$g trig v(an) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=$((reset_cyc * T))n rise=1 targ v(x_$g) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=$((reset_cyc * T))n fall=1"
done
for ((c = 1; c <= n; c++)); do
    th=$(awk -v c=$c -v T=$T 'BEGIN{print c*T + 5*T/8}')
    tl=$(awk -v c=$c -v T=$T 'BEGIN{print c*T + 3*T/4 - 0.1}')
    tf=$(awk -v c=$c -v T=$T 'BEGIN{print c*T + 3*T/4}')
    tr=$(awk -v c=$c -v T=$T 'BEGIN{print (c+1)*T + T/4 - T/20}')
    te0=$(awk -v c=$c -v T=$T 'BEGIN{print c*T + T/4}')
    te1=$(awk -v c=$c -v T=$T 'BEGIN{print (c+1)*T + T/4}')
    for g in $gates; do
        for r in x xn; do
            echo "meas tran h_${g}_${r}_$c find v(${r}_$g) at=${th}n"
            echo "meas tran l_${g}_${r}_$c find v(${r}_$g) at=${tl}n"
            echo "meas tran r_${g}_${r}_$c find v(${r}_$g) at=${tr}n"
            echo "meas tran f_${g}_${r}_$c trig v(pc1) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=${tf}n fall=1 targ v(${r}_e_$g) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=${tf}n fall=1"
            echo "meas tran t_${g}_${r}_$c trig v(pc1) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=${te0}n rise=1 targ v(${r}_e_$g) val=$(awk -v v=$vpc 'BEGIN{print v/2}') td=${te0}n rise=1"
        done
        echo "let p_$g = v(pc1) * i(Vm_e_$g)"
        echo "meas tran e_${g}_$c integ p_$g from=${te0}n to=${te1}n"
    done
    for g in $exits; do
        for k in 0 1 2 3; do
            echo "meas tran q_${g}_${c}_$k find v(x_$g) at=$(awk -v c=$c -v k=$k -v T=$T 'BEGIN{print c*T + T/2 + k*T/4 + T/20}')n"
        done
    done
done
echo "quit"
echo ".endc"
echo ".end"
} > phase.cir
t0=$(date +%s); ngspice -b phase.cir > ngspice.log 2>&1; secs=$(( $(date +%s) - t0 ))
source $top/bench/meas.sh
[ -n "$(grep -m1 -i '^h_' ngspice.log)" ] || { echo "FAIL phase_$corner: ngspice produced no measurements (${d#$top/}/ngspice.log)"; exit 0; }

# ---- judge every cycle and write the table ---------------------------------------------------
mkdir -p $top/build/reports; rep=$top/build/reports/phase_${corner}.md
[ -n "$only" ] && rep=$d/phase.md
{
echo "# 2N-2N2P phase proof, corner $corner (PC amplitude $vpc V, $temp C, T = $T ns)"
echo
echo "Made by \`bench/phase.sh $corner\` (run by \`make check\`) on extracted netlists with parasitics;"
echo "ngspice session ${secs} s. Loads: seeded random 0..10 fF per rail (seed $SEED, values in"
echo "build/bench/phase_$corner/phase.cir). Swing = lowest high rail at mid-hold over all cycles;"
echo "low = highest low rail at the end of hold under 10 uA; residual = highest rail voltage at the end"
echo "of the wait phase; t_rise = PC1 50% to the rising rail's 50%, t_fall = PC1 falling 50% to
that rail's falling 50%, means over cycles; energy from"
echo "PC1 over one period per input code (mean over the cycles of that code)."
echo
echo "| cell | swing (V, % PC) | low in hold (V) | residual (V) | t_rise (ns) | t_fall (ns) | energy per code (fJ) |"
echo "|---|---|---|---|---|---|---|"
} > $rep
for g in $gates; do
    bad=; swing=9; low=0; res=0; tsum=0; tn=0; fsum=0; fn=0
    declare -A esum=() ecnt=()
    for ((c = 1; c <= n; c++)); do
        exp_h=$(awk -v c=$c -v g=$g '$1=="hold" && $2==c {for(i=3;i<=NF;i++){split($i,p,"="); if(p[1]==g) print p[2]}}' exp.txt)
        exp_r=$(awk -v c=$c -v g=$g '$1=="resid" && $2==c {for(i=3;i<=NF;i++){split($i,p,"="); if(p[1]==g) print p[2]}}' exp.txt)
        hx=$(m h_${g}_x_$c); hxn=$(m h_${g}_xn_$c); rx=$(m r_${g}_x_$c); rxn=$(m r_${g}_xn_$c)
        lx=$(m l_${g}_x_$c); lxn=$(m l_${g}_xn_$c)
        [ -n "$hx" ] && [ -n "$hxn" ] && [ -n "$rx" ] && [ -n "$rxn" ] && [ -n "$lx" ] && [ -n "$lxn" ] \
            || { bad+=" cycle $c: no measurement;"; continue; }
        got=$(awk -v a=$hx -v b=$hxn -v v=$vpc 'BEGIN{printf "%d%d", (a>v/2), (b>v/2)}')
        [ "$got" = "$exp_h" ] || bad+=" cycle $c: hold X/X_N=$got model $exp_h;"
        [ "$exp_r" = 00 ] || bad+=" cycle $c: model not reset ($exp_r);"
        read hi lo <<< "$(awk -v a=$hx -v b=$hxn -v la=$lx -v lb=$lxn 'BEGIN{print (a>b?a:b), (a>b?lb:la)}')"
        awk -v h=$hi -v v=$vpc 'BEGIN{exit !(h >= 0.95*v)}' || bad+=" cycle $c: high rail $hi V < 95%;"
        awk -v l=$lo -v v=$vpc 'BEGIN{exit !(l <= 0.10*v)}' || bad+=" cycle $c: low rail $lo V > 10% (floats in hold?);"
        for r in $rx $rxn; do awk -v r=$r -v b=$RESIDUAL 'BEGIN{exit !(r <= b)}' || bad+=" cycle $c: residual $r V > $RESIDUAL V;"; done
        swing=$(awk -v a=$swing -v h=$hi 'BEGIN{print (h<a?h:a)}'); low=$(awk -v a=$low -v l=$lo 'BEGIN{print (l>a?l:a)}')
        res=$(awk -v a=$res -v x=$rx -v y=$rxn 'BEGIN{m=(x>y?x:y); print (m>a?m:a)}')
        rr=$([ "${got:0:1}" = 1 ] && echo x || echo xn); tr=$(m t_${g}_${rr}_$c)
        [ -n "$tr" ] && { tsum=$(awk -v a=$tsum -v b=$tr 'BEGIN{print a+b}'); tn=$((tn+1)); }
        tf=$(m f_${g}_${rr}_$c)
        [ -n "$tf" ] && { fsum=$(awk -v a=$fsum -v b=$tf 'BEGIN{print a+b}'); fn=$((fn+1)); }
        code=$(( seq[c-1] )); [ $(ninputs $g) = 1 ] && code=$((code & 1))
        esum[$code]=$(awk -v a=${esum[$code]:-0} -v b=$(m e_${g}_$c) 'BEGIN{print a+b}'); ecnt[$code]=$(( ${ecnt[$code]:-0} + 1 ))
    done
    en=; for code in $(echo "${!esum[@]}" | tr ' ' '\n' | sort -n); do
        en+="$code: $(awk -v s=${esum[$code]} -v k=${ecnt[$code]} 'BEGIN{printf "%.2f", s/k*1e15}') "; done
    trise=$(awk -v s=$tsum -v k=$tn 'BEGIN{printf "%.3f", k ? s/k*1e9 : -1}')
    tfall=$(awk -v s=$fsum -v k=$fn 'BEGIN{printf "%.3f", k ? s/k*1e9 : -1}')
    # typical corner: the Verilog specify (PC => X) = (rise, fall) must be within 10% of these
    if [ $corner = tt ] && [ -z "$only" ]; then
        spec=$(awk -v m="hp12t__$g" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n 's/.*(PC => X) = (\([0-9]*\), \([0-9]*\)).*/\1 \2/p')
        awk -v s="$spec" -v r=$trise -v f=$tfall 'BEGIN{split(s,a," "); exit !(a[1]>0 && a[2]>0 &&
            a[1]/1000 <= 1.1*r && a[1]/1000 >= 0.9*r && a[2]/1000 <= 1.1*f && a[2]/1000 >= 0.9*f)}' \
            || bad+=" Verilog specify (PC => X) = ($spec) ps, simulated rise $trise ns fall $tfall ns (over 10%);"
    fi
    printf '| %s | %.3f (%.1f%%) | %.3f | %.3f | %s | %s | %s|\n' hp12t__$g $swing $(awk -v s=$swing -v v=$vpc 'BEGIN{print 100*s/v}') $low $res $trise $tfall "$en" >> $rep
    if [ -z "$bad" ]; then echo "PASS phase_$corner hp12t__$g $n cycles: swing $swing V, low $low V, residual $res V, t_rise $trise ns, t_fall $tfall ns"
    else echo "FAIL phase_$corner hp12t__$g:${bad:0:400}"; fi
    unset esum ecnt
done
for g in $exits; do
    bad=
    while read -r _ c k rest; do
        e=${rest#*=}; v=$(m q_${g}_${c}_$k)
        awk -v v=$v -v e=$e -v d=$vpc 'BEGIN{exit !(v != "" && (e==1 ? v>=0.9*d : v<=0.1*d))}' || bad+=" cycle $c point $k: X=$v model $e;"
    done < <(grep '^exit' exp.txt)
    ts=$(awk -v x=$(m s_$g) 'BEGIN{printf "%.3f", x*1e9}'); tz=$(awk -v x=$(m z_$g) 'BEGIN{printf "%.3f", x*1e9}')
    if [ $corner = tt ] && [ -z "$only" ]; then
        spec=$(awk -v m="hp12t__$g" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n 's/.*(A => X) = (\([0-9]*\), \([0-9]*\)).*/\1 \2/p')
        awk -v s="$spec" -v r=$ts -v f=$tz 'BEGIN{split(s,a," "); exit !(a[1]>0 && a[2]>0 &&
            a[1]/1000 <= 1.1*r && a[1]/1000 >= 0.9*r && a[2]/1000 <= 1.1*f && a[2]/1000 >= 0.9*f)}' \
            || bad+=" Verilog specify (A => X) = ($spec) ps, simulated set $ts ns reset $tz ns (over 10%);"
    fi
    echo "| hp12t__$g (exit: static X held through all four phases; A to X set $ts ns, A_N to X reset $tz ns) | | | | | | |" >> $rep
    [ -z "$bad" ] && echo "PASS phase_$corner hp12t__$g holds X = model at 4 points of $n cycles; set $ts ns, reset $tz ns" \
                  || echo "FAIL phase_$corner hp12t__$g:${bad:0:400}"
done
