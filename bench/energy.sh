#!/bin/bash
# Energy per PC cycle of each 2N-2N2P gate over every input code and every ordered pair of
# consecutive codes, at tt (1.8 V PC, 25 C), on the Magic-extracted netlists with parasitics
# (build/ext/hp12t__<gate>.pex.spice). Reported, not gated.
# Pipeline as bench/phase.sh: ideal dual-rail inputs on PC3 feed real hp12t__adbuf_1 driver
# stages on PC0 (3 fF wire each rail), whose outputs drive the gate on PC1. The gate is there
# twice, with equal fixed loads on X and X_N of 5 fF and of 10 fF, each copy with its own
# drivers and its own ammeter in PC1. The codes follow a de Bruijn sequence B(2^n,2) plus its
# first code again, so cycles 2..N hold every ordered pair (code k-1, code k) once; cycle 1 is
# warm-up (its predecessor is the all-zero start, not a code).
#   energy of cycle k = integral over one period, from PC1's ramp-up start, of the power from
#   PC1 and from VPWR (the wells of the gate's pfets: each copy has its own ammeter, the drivers'
#   VPWR stays apart; issue 20). A _sec gate's DC1 is not counted (README, "Known limit");
#   per pair: that energy; per code: the mean over the pairs that end in the code.
#   min, max, mean, NED = (max-min)/max, NSD = sigma/mean (population sigma) over codes and pairs.
#   t_rise (T = 40 ns): PC1 50% to the rising rail's 50%, mean over the cycles where X rises
#   (tX) and where X_N rises (tXN); mismatch |tX - tXN| / max.
#   C(X), C(X_N): sum of the parasitic netlist's capacitors touching the node; mismatch likewise.
#   The rail that is high at mid-hold is checked against the Verilog model's X (views/hp12t.v).
# One ngspice session per gate and frequency (1 MHz and 25 MHz), one thread each; time step
# T/STEPS25 = 20 ps at 25 MHz (as bench/phase.sh), T/STEPS1 = 1 ns at 1 MHz (ramps of 250 ns):
# against T/4000, no energy of adand2_1 moved by more than 0.018 fJ (1 MHz) or 0.002 fJ (25 MHz).
# Usage: bench/energy.sh [GATE...]   (default: every hp12t__ad* module of views/hp12t.v)
#        JOBS=N runs N sessions at once (default 1: the times in the report are one core's);
#        EXT=DIR reads the extracted netlists from DIR (default build/ext).
#        PERIODS="T..." other periods in ns (T <= 40 at T/STEPS25, longer at T/STEPS1);
#        ENERGY_DIR=DIR works in DIR (default build/energy); TRACE=1 also writes each session's
#        gate's PC1 + VPWR current at every time step (trace.txt) for bench/mi.py.
# Writes build/reports/energy.md and build/reports/energy.tsv (with GATEs named: ENERGY_DIR/energy.md
# and .tsv, so a partial run leaves the full report alone); a figure whose measurement is missing
# is '-' there, and so is every figure computed from it.
# Judged (tests/judge.sh) on ENERGY_DIR/gates.tsv, one row per gate: missing == 0 (sessions,
# cycles, t_rise readings and figures the bench could not get) and wrong == 0 (cycles whose high
# rail at mid-hold is not the Verilog model's X); problems names them. One PASS/FAIL line per gate.
# Exits non-zero only on an unknown gate name, a missing tool, or a kit not there (bench/kit.sh),
# with one line on stderr and no table.
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
top=$PWD
t_start=$(date +%s)
VPC=1.8 TEMP=25
STEPS1=${STEPS1:-1000}              # steps per period at 1 MHz (1 ns; ramps are 250 ns)
STEPS25=${STEPS25:-2000}            # at 25 MHz (20 ps, as bench/phase.sh)
JOBS=${JOBS:-1}
LOADS="5 10"                       # fF on X and on X_N
PERIODS=${PERIODS:-"1000 40"}      # ns: 1 MHz, 25 MHz (bench/sweep.sh sets others)
for t in ngspice awk; do command -v $t >/dev/null || { echo "energy: tool $t not found" >&2; exit 2; }; done
V=$top/views/hp12t.v
ext=$(realpath -m ${EXT:-$top/build/ext})
known=$(awk '$1=="module" && $2 ~ /^hp12t__ad/ {print substr($2, 8)}' $V)
gates=
for g in "$@"; do
    g=${g#hp12t__}
    grep -qx -- "$g" <<< "$known" || { echo "energy: unknown gate '$g' (not an hp12t__ad* module in views/hp12t.v; known: $(echo $known))" >&2; exit 1; }
    gates+=" $g"
done
[ -n "$gates" ] || gates=$(echo $known)
gates=$(echo $gates)

d=$(realpath -m ${ENERGY_DIR:-$top/build/energy}); mkdir -p $d $top/build/reports
rm -f $d/gates.tsv   # no verdict of an earlier run survives
$top/bench/spiceinit.sh $d   # one thread a session

source $top/bench/model.sh   # inputs, xexpr, xof, debruijn
label() { local code=$1 n=$2 i s=; for ((i=0;i<n;i++)); do s+=$(( code >> i & 1 )); done; echo $s; }
fx() { awk -v a="$1" -v T=$T "BEGIN{printf \"%.12g\", $2}"; }
# sum of the capacitors touching node N in a .pex.spice (fF)
capsum() { awk -v n=$2 '$1 ~ /^C/ && ($2==n || $3==n) { v=$4; u=substr(v, length(v)); x=v+0
    if(u=="f"||u=="F") x=x; else if(u=="p"||u=="P") x*=1e3; else if(u=="a"||u=="A") x*=1e-3; else if(u=="n"||u=="N") x*=1e6; else x*=1e15
    s+=x } END{printf "%.4f", s}' $1; }

pwl() {   # pwl BITS SWITCH_FRACTION: 0/1 per cycle, switching at c*T + frac*T (as bench/phase.sh)
    local bits=$1 f=$2
    awk -v b=$bits -v f=$f -v T=$T 'BEGIN{s="0 0"; for(c=0;c<length(b);c++){ p=(c==0)?0:substr(b,c,1)
        s=s sprintf(" %.12gn %s %.12gn %s", (c+f)*T, p, (c+f)*T+0.1, substr(b,c+1,1)) } print s}'
}

# --- decks
declare -A NIN SEQ STAT MISS
for g in $gates; do
    pex=$ext/hp12t__$g.pex.spice
    [ -s $pex ] || { MISS[$g]="no extracted netlist ${pex#$top/}"; continue; }
    drv=$(driver $g)
    [ -s $ext/hp12t__$drv.pex.spice ] || { MISS[$g]="no driver netlist ${ext#$top/}/hp12t__$drv.pex.spice"; continue; }
    ins=($(inputs $g)); n=${#ins[@]}; NIN[$g]=$n
    [ $n -ge 1 ] && [ -n "$(xexpr $g)" ] || { MISS[$g]="no inputs or X expression in views/hp12t.v"; continue; }
    ports=$(awk -v c=hp12t__$g '$1==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i; exit}' $pex)
    [ -n "$ports" ] || { MISS[$g]="no .subckt hp12t__$g line in ${pex#$top/}"; continue; }
    seq=($(debruijn $((1 << n)))); SEQ[$g]="${seq[*]}"; N=${#seq[@]}
    for T in $PERIODS; do
        w=$d/${g}_$T; mkdir -p $w; cp $d/.spiceinit $w/
        [ -n "${TRACE:-}" ] && echo "${seq[*]}" > $w/seq.txt   # the code of each cycle, for bench/mi.py
        steps=$([ $T -le 40 ] && echo $STEPS25 || echo $STEPS1)
        tstep=$(awk -v T=$T -v s=$steps 'BEGIN{printf "%.6gp", T*1000/s}')
        {
        echo "* energy bench hp12t__$g, tt, T = $T ns, loads $LOADS fF on X and X_N"
        echo ".lib $SPICELIB tt"
        echo ".include $ext/hp12t__$drv.pex.spice"
        [ $g = $drv ] || echo ".include $pex"
        echo ".temp $TEMP"
        echo ".option gmin=1e-15"
        for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 $VPC $(fx 0 "$k*T/4")n $(fx 0 T/4)n $(fx 0 T/4)n $(fx 0 T/4)n ${T}n)"; done
        echo "VPWR vpwr 0 $VPC"
        for k in 0 1; do echo "VDC$k dc$k 0 $(dcpulse $k $T $VPC)"; done   # used by _sec cells only
        for ((i=0;i<n;i++)); do
            bits=; for c in "${seq[@]}"; do bits+=$(( c >> i & 1 )); done
            echo "Vs$i s$i 0 PWL($(pwl $bits 0.6))"
            echo "Bi$i i$i 0 V = v(s$i) * v(pc3)"
            echo "Bin$i in$i 0 V = (1 - v(s$i)) * v(pc3)"
        done
        for L in $LOADS; do
            conn=
            for ((i=0;i<n;i++)); do
                echo "Xd${L}_$i i$i in$i pc0 $([ $drv = adbuf_sec_1 ] && echo "dc0 ")a${L}_$i an${L}_$i 0 vpwr vpwr 0 hp12t__$drv"
                echo "Cda${L}_$i a${L}_$i 0 3f"
                echo "Cdan${L}_$i an${L}_$i 0 3f"
            done
            # connect by the port names of the .subckt line
            for p in $ports; do
                case $p in
                    PC) conn+=" pc1_$L" ;; DC) conn+=" dc1" ;; X) conn+=" x_$L" ;; X_N) conn+=" xn_$L" ;;
                    VGND|VNB) conn+=" 0" ;; VPWR|VPB) conn+=" vpwr_$L" ;;
                    *_N) i=$(printf '%s\n' "${ins[@]}" | grep -nx -- "${p%_N}" | cut -d: -f1); conn+=" an${L}_$((i-1))" ;;
                    *) i=$(printf '%s\n' "${ins[@]}" | grep -nx -- "$p" | cut -d: -f1); conn+=" a${L}_$((i-1))" ;;
                esac
            done
            echo "Vm$L pc1 pc1_$L 0"
            echo "Vw$L vpwr vpwr_$L 0"
            echo "Xg$L$conn hp12t__$g"
            echo "Cx$L x_$L 0 ${L}f"
            echo "Cxn$L xn_$L 0 ${L}f"
        done
        echo ".control"
        echo "tran $tstep $(( (N + 2) * T ))n"
        # TRACE=1: the gate's PC1 and VPWR current of both copies at every time step, for bench/mi.py
        [ -n "${TRACE:-}" ] && for L in $LOADS; do echo "let itr$L = i(Vm$L) + i(Vw$L)"; done
        [ -n "${TRACE:-}" ] && echo "wrdata trace.txt $(for L in $LOADS; do echo -n "itr$L "; done)"
        for L in $LOADS; do echo "let p$L = v(pc1) * i(Vm$L) + v(vpwr) * i(Vw$L)"; done
        for ((c=1;c<=N;c++)); do
            x=$(xof $g ${seq[c-1]}); r=$([ $x = 1 ] && echo x || echo xn)
            for L in $LOADS; do
                echo "meas tran e${L}_$c integ p$L from=$(fx 0 "$c*T+T/4")n to=$(fx 0 "($c+1)*T+T/4")n"
                echo "meas tran hx${L}_$c find v(x_$L) at=$(fx 0 "$c*T+5*T/8")n"
                echo "meas tran hxn${L}_$c find v(xn_$L) at=$(fx 0 "$c*T+5*T/8")n"
                [ $T = 40 ] && [ $c -ge 2 ] && echo "meas tran t${L}_$c trig v(pc1) val=$(fx 0 $VPC/2) td=$(fx 0 "$c*T+T/4")n rise=1 targ v(${r}_$L) val=$(fx 0 $VPC/2) td=$(fx 0 "$c*T+T/4")n rise=1"
            done
        done
        echo "quit"
        echo ".endc"
        echo ".end"
        } > $w/energy.cir
    done
done

# --- run: one ngspice session per gate and frequency
for g in $gates; do [ -n "${MISS[$g]:-}" ] && continue; for T in $PERIODS; do echo $d/${g}_$T; done; done \
    | xargs -r -P $JOBS -I{} bash -c "cd {} && source $top/bench/spice_retry.sh && spice_retry energy.cir"

# --- measurements, tables
source $top/bench/meas.sh   # m, mload, stats, mhz
tsv=$top/build/reports/energy.tsv; md=$top/build/reports/energy.md
[ $# -gt 0 ] && { tsv=$d/energy.tsv; md=$d/energy.md; }
printf 'gate\tload_fF\tfreq_MHz\tkind\tcode\tenergy_fJ\n' > $tsv
printf 'gate\tmissing\twrong\tcodes\tpairs\tproblems\n' > $d/gates.tsv
num() { [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
# stats of FILE, '-' for each figure when one of its values is not a number
fstats() { if grep -qvE '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$' $2; then echo "- - - - -"; else stats $1 < $2; fi; }
# what the bench could not get, and cycles with the wrong rail high: counted, the first named
miss() { missing=$((missing + 1)); bad+=" $*;"; }
wrongc() { wrong=$((wrong + 1)); bad+=" $*;"; }
summary=; detail=; trows=; retried=; sessions=; total_sim=0
for g in $gates; do
    if [ -n "${MISS[$g]:-}" ]; then printf 'hp12t__%s\t-\t-\t-\t-\t%s\n' $g "${MISS[$g]}" >> $d/gates.tsv; continue; fi
    n=${NIN[$g]}; seq=(${SEQ[$g]}); N=${#seq[@]}; ins=$(inputs $g); bad=; missing=0; wrong=0
    XV=(); LB=(); for ((k=0;k<(1<<n);k++)); do XV[k]=$(xof $g $k); LB[k]=$(label $k $n); done
    pex=$ext/hp12t__$g.pex.spice
    cX=$(capsum $pex X); cXN=$(capsum $pex X_N)
    cmis=$(awk -v a=$cX -v b=$cXN 'BEGIN{m=(a>b?a:b); printf "%.4f", (m>0) ? (a>b?a-b:b-a)/m : 0}')
    printf '%s\t-\t-\tcap_fF\tX\t%s\n%s\t-\t-\tcap_fF\tX_N\t%s\n%s\t-\t-\tcap_fF\tmismatch\t%s\n' hp12t__$g $cX hp12t__$g $cXN hp12t__$g $cmis >> $tsv
    detail+=$'\n'"### hp12t__$g (X = $(xexpr $g); code bits in the order $ins)"$'\n\n'
    hdr="| code | X |"; sep="|---|---|"
    for T in $PERIODS; do for L in $LOADS; do hdr+=" $(mhz $T) MHz, $L fF |"; sep+="---|"; done; done
    detail+="$hdr"$'\n'"$sep"$'\n'
    declare -A CE=()
    line1=; tline=
    for T in $PERIODS; do
        w=$d/${g}_$T; f=$(mhz $T)
        sessions+=" $g@${f}MHz=$(cat $w/secs 2>/dev/null)s"
        v=$(cat $w/variant 2>/dev/null); [ "$v" = default ] || retried+=" $g@${f}MHz: $v;"
        total_sim=$(awk -v a=$total_sim -v b=$(cat $w/secs 2>/dev/null || echo 0) 'BEGIN{print a+b}')
        cd $w; mload
        grep -qi '^e5_2 *=' ngspice.log || { miss "T=${T} ns: ngspice produced no measurements (${w#$top/}/ngspice.log)"; cd $top; continue; }
        for L in $LOADS; do
            declare -A ES=() EN=()
            : > pairs.txt
            tx=0; ntx=0; txn=0; ntxn=0; tmiss=
            # the same split by history: f* where the rising rail was low in the cycle before
            # (the output flipped), r* where it was high (it starts from the residual charge)
            ftx=0; nftx=0; ftxn=0; nftxn=0; rtx=0; nrtx=0; rtxn=0; nrtxn=0
            for ((c=2;c<=N;c++)); do
                e=$(m e${L}_$c); hx=$(m hx${L}_$c); hxn=$(m hxn${L}_$c)
                code=${seq[c-1]}; prev=${seq[c-2]}; x=${XV[code]}
                if num "$e" && num "$hx" && num "$hxn"; then
                    got=$(awk -v a=$hx -v b=$hxn -v v=$VPC 'BEGIN{printf "%d%d", (a>v/2), (b>v/2)}')
                    [ "$got" = "$x$((1-x))" ] || wrongc "T=$T ns ${L} fF cycle $c code $(label $code $n): X/X_N=$got, model X=$x"
                    ef=$(awk -v e=$e 'BEGIN{printf "%.4f", e*1e15}')
                else miss "T=$T ns ${L} fF cycle $c: no measurement"; ef=-; fi
                printf '%s\t%s\t%s\tpair\t%s>%s\t%s\n' hp12t__$g $L $f ${LB[prev]} ${LB[code]} $ef >> $tsv
                echo $ef >> pairs.txt
                if [ $ef = - ] || [ "${ES[$code]:-}" = - ]; then ES[$code]=-
                else ES[$code]=$(awk -v a=${ES[$code]:-0} -v b=$ef 'BEGIN{print a+b}'); fi; EN[$code]=$(( ${EN[$code]:-0} + 1 ))
                if [ $T = 40 ]; then
                    t=$(m t${L}_$c)
                    if ! num "$t"; then miss "T=40 ns ${L} fF cycle $c: no t_rise"; t=; tmiss=1
                    elif [ $x = 1 ]; then tx=$(awk -v a=$tx -v b=$t 'BEGIN{print a+b}'); ntx=$((ntx+1))
                    else txn=$(awk -v a=$txn -v b=$t 'BEGIN{print a+b}'); ntxn=$((ntxn+1)); fi
                    if [ -n "$t" ]; then
                        h=$([ ${XV[prev]} = $x ] && echo r || echo f); r=$([ $x = 1 ] && echo tx || echo txn)
                        eval "$h$r=\$(awk -v a=\$$h$r -v b=$t 'BEGIN{print a+b}'); n$h$r=\$((n$h$r + 1))"
                    fi
                fi
            done
            : > codes.txt
            for ((code=0; code < (1<<n); code++)); do
                [ -n "${EN[$code]:-}" ] || { miss "T=$T ns ${L} fF: code $(label $code $n) has no energy"; continue; }
                ec=$(awk -v s=${ES[$code]} -v k=${EN[$code]} 'BEGIN{if (s == "-") print "-"; else printf "%.4f", s/k}')
                CE[$code,$T,$L]=$ec; echo $ec >> codes.txt
                printf '%s\t%s\t%s\tcode\t%s\t%s\n' hp12t__$g $L $f $(label $code $n) $ec >> $tsv
            done
            unset ES EN
            for kind in code pair; do
                file=${kind}s.txt
                read mn mx mean ned nsd < <(fstats 3 $file) || { miss "T=$T ns ${L} fF: no $kind energies"; continue; }
                for s in min:$mn max:$mx mean:$mean NED:$ned NSD:$nsd; do
                    printf '%s\t%s\t%s\t%s_stat\t%s\t%s\n' hp12t__$g $L $f $kind ${s%%:*} ${s#*:} >> $tsv; done
                summary+="| hp12t__$g | $L | $f | ${kind}s ($(wc -l < $file)) | $mn | $mx | $mean | $ned | $nsd |"$'\n'
                [ $T = 40 ] && [ $L = 5 ] && line1+=" ${kind} NED $ned NSD $nsd;"
            done
            if [ $T = 40 ]; then
                read a b mis < <(awk -v s=$tx -v k=$ntx -v s2=$txn -v k2=$ntxn -v no=$tmiss 'BEGIN{if(!k||!k2||no){print "- - -"; exit}
                    a=s/k*1e9; b=s2/k2*1e9; m=(a>b?a:b); printf "%.4f %.4f %.4f\n", a, b, (a>b?a-b:b-a)/m}')
                [ "$a" = - ] && [ -z "$tmiss" ] && miss "T=40 ns ${L} fF: t_rise needs cycles with X rising and with X_N rising"
                printf '%s\t%s\t%s\ttrise_ns\tX\t%s\n%s\t%s\t%s\ttrise_ns\tX_N\t%s\n%s\t%s\t%s\ttrise_ns\tmismatch\t%s\n' \
                    hp12t__$g $L $f $a hp12t__$g $L $f $b hp12t__$g $L $f $mis >> $tsv
                hist=
                for h in f r; do
                    eval "s1=\$${h}tx k1=\$n${h}tx s2=\$${h}txn k2=\$n${h}txn"
                    read ha hb hm < <(awk -v s=$s1 -v k=$k1 -v s2=$s2 -v k2=$k2 -v no=$tmiss 'BEGIN{if(!k||!k2||no){print "- - -"; exit}
                        a=s/k*1e9; b=s2/k2*1e9; m=(a>b?a:b); printf "%.4f %.4f %.4f\n", a, b, (a>b?a-b:b-a)/m}')
                    hist+=" $ha ($k1) | $hb ($k2) | $hm |"
                    printf '%s\t%s\t%s\ttrise_%s_ns\tX\t%s\n%s\t%s\t%s\ttrise_%s_ns\tX_N\t%s\n%s\t%s\t%s\ttrise_%s_ns\tmismatch\t%s\n' \
                        hp12t__$g $L $f $h $ha hp12t__$g $L $f $h $hb hp12t__$g $L $f $h $hm >> $tsv
                done
                tline+="| hp12t__$g | $L | $a ($ntx) | $b ($ntxn) | $mis |$hist"
                [ $L = 5 ] && tline+=" $cX | $cXN | $cmis |" || tline+=" | | |"
                tline+=$'\n'
                [ $L = 5 ] && line1+=" t_rise mismatch $mis;"
            fi
        done
        cd $top
    done
    for ((code=0; code < (1<<n); code++)); do
        row="| ${LB[code]} | ${XV[code]} |"
        for T in $PERIODS; do for L in $LOADS; do row+=" ${CE[$code,$T,$L]:-} |"; done; done
        detail+="$row"$'\n'
    done
    unset CE
    trows+="$tline"
    bad=${bad# }; bad=${bad%;}; printf 'hp12t__%s\t%s\t%s\t%s\t%s\t%s\n' $g $missing $wrong $((1<<n)) $((N-1)) "${bad:-none}" | cut -c1-600 >> $d/gates.tsv
    echo "energy: hp12t__$g: loads $LOADS fF, $(for T in $PERIODS; do echo -n "$(mhz $T) "; done)MHz;${line1:+ at 25 MHz 5 fF:$line1} C mismatch $cmis"
done

secs=$(( $(date +%s) - t_start ))
{
echo "# 2N-2N2P energy per PC cycle over every input code and code pair (tt, 1.8 V, 25 C)"
echo
echo "Made by \`bench/energy.sh${*:+ $*}\` on $(date -u '+%Y-%m-%d %H:%M UTC') (repo at $(git -C $top rev-parse --short HEAD 2>/dev/null))."
echo "Run time ${secs} s with JOBS=$JOBS; ngspice sessions (one core each) $(printf '%.0f' $total_sim) s in all:$sessions."
echo "Sessions rerun after \"Timestep too small\" (bench/spice_retry.sh; setting of the kept run):${retried:- none}."
echo
echo "Magic-extracted netlists with parasitic C (\`${ext#$top/}/*.pex.spice\`). Four-phase trapezoidal PC,"
echo "each quarter of the period T ramp-up / hold / ramp-down / wait. Each input pair comes from a real"
echo "\`hp12t__adbuf_1\` on PC0 (3 fF wire per rail) fed by ideal dual-rail sources on PC3; the gate is on"
echo "PC1, equal fixed loads on X and X_N (5 fF, and in a second copy with its own drivers, 10 fF). Input"
echo "codes follow a de Bruijn sequence B(2^n,2) plus its first code: cycles 2..N give each ordered pair"
echo "once (cycle 1 is warm-up). Energy of a cycle = integral of the power from PC1 and from VPWR (the"
echo "gate's wells, on an ammeter of its own; a \`_sec\` gate's DC1 is not counted) over one period from the"
echo "start of PC1's ramp-up (net: what the gate does not give back); a pair's energy is the"
echo "energy of its second cycle; a code's energy is the mean over the pairs that end in it."
echo "NED = (max-min)/max, NSD = sigma/mean (population sigma). Time step T/$STEPS1 at 1 MHz, T/$STEPS25 at 25 MHz. The high rail at mid-hold is"
echo "checked against the Verilog model in every cycle."
echo
echo "## Summary (fJ per PC cycle)"
echo
echo "| gate | load (fF, X and X_N) | f (MHz) | over | min | max | mean | NED | NSD |"
echo "|---|---|---|---|---|---|---|---|---|"
echo -n "$summary"
echo
echo "## Balance at T = 40 ns with equal loads"
echo
echo "t_rise = PC1 50% to the rising rail's 50%, mean over the cycles (count) where that rail rises;"
echo "mismatch = |tX - tXN| / max. C = sum of the extracted netlist's capacitors touching the node"
echo "(to every other net, the opposite rail included), before the external load; mismatch = |C(X)-C(X_N)| / max."
echo "The same t_rise split by history: *flip* over the cycles whose rising rail was low the cycle"
echo "before (the output changed), *repeat* over those whose rising rail was high (it starts from the"
echo "residual charge of the last reset). The all-cycle mean weights the two by how often the"
echo "function flips each rail; the split compares X and X_N under the same history."
echo
echo "| gate | load (fF) | t_rise X (ns) | t_rise X_N (ns) | t_rise mismatch | flip: X | flip: X_N | flip mismatch | repeat: X | repeat: X_N | repeat mismatch | C(X) (fF) | C(X_N) (fF) | C mismatch |"
echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
echo -n "${trows:-}"
echo
echo "## Energy per code (fJ; mean over the pairs ending in the code)"
echo -n "$detail"
echo
echo "Every pair is in \`${tsv#$top/}\`: columns gate, load_fF, freq_MHz, kind, code, energy_fJ."
echo "kind code / pair: code is the input bits in the gate's input order (pair: from>to), energy in fJ;"
echo "code_stat / pair_stat: code is min, max, mean (fJ) or NED, NSD (ratios); trise_ns: X, X_N (ns),"
echo "mismatch (ratio), 40 ns only (trise_f_ns, trise_r_ns: the same over flip and repeat cycles);"
echo "cap_fF: X, X_N (fF), mismatch (ratio), load and freq '-'."
} > $md
echo "energy: run time ${secs} s (ngspice $(printf '%.0f' $total_sim) s), ${md#$top/}, ${tsv#$top/}"
$top/tests/judge.sh energy $d/gates.tsv -s "$(for g in $gates; do echo -n "hp12t__$g "; done)" 'missing==0' 'wrong==0'
exit 0
