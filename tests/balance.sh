#!/bin/bash
# Balance gate of the 2N-2N2P cells (issue 9 item 2): on the Magic-extracted netlist with
# parasitics (build/ext/<cell>.pex.spice), with equal external loads of 5 fF on X and X_N,
#   C mismatch      = |C(X) - C(X_N)| / max, C = sum of the parasitic netlist's capacitors
#                     touching the node (as bench/energy.sh's capsum);
#   t_rise mismatch = |tX - tXN| / max, t = PC1 50% to the rising rail's 50%, mean over the
#                     cycles where X rises (tX) and where X_N rises (tXN);
# measured exactly as bench/energy.sh's "Balance at T = 40 ns" section (tt, 1.8 V, 25 C, real
# hp12t__adbuf_1 drivers on PC0 with 3 fF wire per rail, de Bruijn code sequence, step T/2000),
# but at T = 40 ns and the 5 fF load only, so it runs in seconds.
# FAIL if C mismatch > 3% or t_rise mismatch > 5% (never loosened).
# Usage: tests/balance.sh [CELL...]  (default: every hp12t__ad* module of views/hp12t.v)
#        JOBS=N ngspice sessions at once (default: nproc). RAW=1 adds the C and t_rise figures.
#        SHORT=1 (for bench/size_balance.py's search only, never the gate): each code once
#        (0, 1, ..., 2^n-1, 0) instead of every ordered pair, in build/balance_short/.
set -u
top=$PWD
VPC=1.8 TEMP=25 T=40 L=5 STEPS=2000
CTOL=0.03 TTOL=0.05
JOBS=${JOBS:-$(nproc)}
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL balance: PDK_ROOT not set"; exit 2; }
command -v ngspice >/dev/null || { echo "FAIL balance: tool ngspice not found"; exit 2; }
V=$top/views/hp12t.v
known=$(awk '$1=="module" && $2 ~ /^hp12t__ad/ {print substr($2, 8)}' $V)
gates=
for g in "$@"; do
    g=${g#hp12t__}
    grep -qx -- "$g" <<< "$known" || { echo "FAIL balance: unknown gate '$g'"; exit 1; }
    gates+=" $g"
done
[ -n "$gates" ] || gates=$(echo $known)
d=$top/build/balance; [ -n "${SHORT:-}" ] && d=$top/build/balance_short; mkdir -p $d
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $d/.spiceinit

# --- the model and sequence helpers of bench/energy.sh
inputs() { awk -v m=hp12t__$1 '$1=="module"{on=($2==m)} on && /input/ {s=$0; sub(/.*input/, "", s); sub(/,? *PC.*/, "", s);
    n=split(s, a, /[ ,]+/); o=""; for(i=1;i<=n;i++) if(a[i]!="" && a[i] !~ /_N$/) o=o" "a[i]; print substr(o,2); exit}' $V; }
xexpr() { awk -v m=hp12t__$1 '$1=="module"{on=($2==m)} on && /posedge PC/ {s=$0; sub(/.*[ ]X <= */, "", s); sub(/;.*/, "", s); print s; exit}' $V; }
xof() { local g=$1 code=$2 i=0 v e; e=$(xexpr $g)
    for v in $(inputs $g); do e=$(sed "s/\\b$v\\b/$(( code >> i & 1 ))/g" <<< "$e"); i=$((i+1)); done
    echo $(( e )); }
debruijn() { awk -v k=$1 'function db(t,p,  j){ if(t>2){ if(2%p==0) for(j=1;j<=p;j++) s=s" "a[j] }
    else { a[t]=a[t-p]; db(t+1,p); for(j=a[t-p]+1;j<k;j++){ a[t]=j; db(t+1,t) } } }
    BEGIN{a[0]=0; db(1,1); split(s,q," "); print substr(s,2)" "q[1]}'; }
fx() { awk -v a="$1" -v T=$T "BEGIN{printf \"%.6g\", $2}"; }
capsum() { awk -v n=$2 '$1 ~ /^C/ && ($2==n || $3==n) { v=$4; u=substr(v, length(v)); x=v+0
    if(u=="f"||u=="F") x=x; else if(u=="p"||u=="P") x*=1e3; else if(u=="a"||u=="A") x*=1e-3; else if(u=="n"||u=="N") x*=1e6; else x*=1e15
    s+=x } END{printf "%.4f", s}' $1; }
pwl() { local bits=$1 f=$2
    awk -v b=$bits -v f=$f -v T=$T 'BEGIN{s="0 0"; for(c=0;c<length(b);c++){ p=(c==0)?0:substr(b,c,1)
        s=s sprintf(" %.6gn %s %.6gn %s", (c+f)*T, p, (c+f)*T+0.1, substr(b,c+1,1)) } print s}'; }

declare -A MISS SEQ
for g in $gates; do
    pex=$top/build/ext/hp12t__$g.pex.spice
    [ -s $pex ] || { MISS[$g]="no extracted netlist ${pex#$top/}"; continue; }
    [ -s $top/build/ext/hp12t__adbuf_1.pex.spice ] || { MISS[$g]="no driver netlist build/ext/hp12t__adbuf_1.pex.spice"; continue; }
    ins=($(inputs $g)); n=${#ins[@]}
    ports=$(awk -v c=hp12t__$g '$1==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i; exit}' $pex)
    if [ -n "${SHORT:-}" ]; then seq=($(seq 0 $(( (1 << n) - 1 ))) 0); else seq=($(debruijn $((1 << n)))); fi; SEQ[$g]="${seq[*]}"; N=${#seq[@]}
    w=$d/$g; rm -rf $w; mkdir -p $w; cp $d/.spiceinit $w/
    {
    echo "* balance bench hp12t__$g, tt, T = $T ns, $L fF on X and X_N"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $top/build/ext/hp12t__adbuf_1.pex.spice"
    [ $g = adbuf_1 ] || echo ".include $pex"
    echo ".temp $TEMP"
    echo ".option gmin=1e-15"
    for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 $VPC $(fx 0 "$k*T/4")n $(fx 0 T/4)n $(fx 0 T/4)n $(fx 0 T/4)n ${T}n)"; done
    echo "VPWR vpwr 0 $VPC"
    for ((i=0;i<n;i++)); do
        bits=; for c in "${seq[@]}"; do bits+=$(( c >> i & 1 )); done
        echo "Vs$i s$i 0 PWL($(pwl $bits 0.6))"
        echo "Bi$i i$i 0 V = v(s$i) * v(pc3)"
        echo "Bin$i in$i 0 V = (1 - v(s$i)) * v(pc3)"
        echo "Xd$i i$i in$i pc0 a$i an$i 0 vpwr vpwr 0 hp12t__adbuf_1"
        echo "Cda$i a$i 0 3f"
        echo "Cdan$i an$i 0 3f"
    done
    conn=
    for p in $ports; do
        case $p in
            PC) conn+=" pc1" ;; X) conn+=" x" ;; X_N) conn+=" xn" ;;
            VGND|VNB) conn+=" 0" ;; VPWR|VPB) conn+=" vpwr" ;;
            *_N) i=$(printf '%s\n' "${ins[@]}" | grep -nx -- "${p%_N}" | cut -d: -f1); conn+=" an$((i-1))" ;;
            *) i=$(printf '%s\n' "${ins[@]}" | grep -nx -- "$p" | cut -d: -f1); conn+=" a$((i-1))" ;;
        esac
    done
    echo "Xg$conn hp12t__$g"
    echo "Cx x 0 ${L}f"
    echo "Cxn xn 0 ${L}f"
    echo ".control"
    echo "tran $(awk -v T=$T -v s=$STEPS 'BEGIN{printf "%.6gp", T*1000/s}') $(( (N + 2) * T ))n"
    for ((c=2;c<=N;c++)); do
        x=$(xof $g ${seq[c-1]}); r=$([ $x = 1 ] && echo x || echo xn)
        echo "echo dir_$c $x"
        echo "meas tran t_$c trig v(pc1) val=$(fx 0 $VPC/2) td=$(fx 0 "$c*T+T/4")n rise=1 targ v($r) val=$(fx 0 $VPC/2) td=$(fx 0 "$c*T+T/4")n rise=1"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
    } > $w/balance.cir
done
for g in $gates; do [ -n "${MISS[$g]:-}" ] || echo $d/$g; done \
    | xargs -r -P $JOBS -I{} sh -c 'cd {} && OMP_NUM_THREADS=1 ngspice -b balance.cir > ngspice.log 2>&1'

rc=0
for g in $gates; do
    if [ -n "${MISS[$g]:-}" ]; then echo "FAIL balance hp12t__$g: ${MISS[$g]}"; rc=1; continue; fi
    pex=$top/build/ext/hp12t__$g.pex.spice
    cX=$(capsum $pex X); cXN=$(capsum $pex X_N)
    read tx txn ok < <(awk '/^dir_/ {split($1,a,"_"); dir[a[2]]=$2}
        tolower($1) ~ /^t_[0-9]+$/ && $2=="=" {split($1,a,"_"); t[a[2]]=$3}
        END{for(c in dir){ if(!(c in t)){bad=1; continue} if(dir[c]==1){sx+=t[c]; nx++} else {sn+=t[c]; nn++} }
            if(!nx||!nn||bad){print "- - 0"; exit} printf "%.4f %.4f 1\n", sx/nx*1e9, sn/nn*1e9}' $d/$g/ngspice.log)
    cm=$(awk -v a=$cX -v b=$cXN 'BEGIN{m=(a>b?a:b); printf "%.4f", (m>0)?(a>b?a-b:b-a)/m:0}')
    if [ "$ok" != 1 ]; then echo "FAIL balance hp12t__$g: no t_rise measurement (${d#$top/}/$g/ngspice.log)"; rc=1; continue; fi
    tm=$(awk -v a=$tx -v b=$txn 'BEGIN{m=(a>b?a:b); printf "%.4f", (a>b?a-b:b-a)/m}')
    v=$(awk -v c=$cm -v t=$tm -v ct=$CTOL -v tt=$TTOL 'BEGIN{print (c<=ct && t<=tt) ? "PASS" : "FAIL"}')
    [ $v = PASS ] || rc=1
    extra=; [ -n "${RAW:-}" ] && extra=" (C(X) $cX fF, C(X_N) $cXN fF, tX $tx ns, tXN $txn ns)"
    awk -v v=$v -v g=hp12t__$g -v c=$cm -v t=$tm -v e="$extra" 'BEGIN{printf "%s balance %s: C mismatch %.1f%%, t_rise mismatch %.1f%%%s\n", v, g, c*100, t*100, e}'
done
exit $rc
