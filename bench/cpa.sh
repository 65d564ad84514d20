#!/bin/bash
# An attacker's view (issue 11, item 3; reported, not gated): supply-current traces of a 2-bit key
# addition feeding an AND, y = (p0^k0) & (p1^k1), for a correlation power analysis (bench/cpa.py).
# Three builds of the same circuit, tt, 25 C, at T = 1000 ns and 40 ns (1 and 25 MHz):
#   plain  hp12t: x_i = OR(AND(p_i, !k_i), AND(!p_i, k_i)) from hp12t__adand2_1 (PC1) and
#          hp12t__ador2_1 (PC2; its _N inputs are the ANDs' X_N), y = hp12t__adand2_1(x0, x1) on
#          PC3; p0, p1, k0, k1 each from a real hp12t__adbuf_1 on PC0 (3 fF wire a rail) fed by an
#          ideal dual-rail source on PC3, as bench/energy.sh. Levelled: every gate's inputs come from
#          the phase before, so one input enters per period and each stage holds a different input.
#   sec    the same with hp12t__adand2_sec_1 / ador2_sec_1 / adbuf_sec_1, DC_k (bench/model.sh
#          dcpulse) on the gates of PC_k.
#   kit    sky130_fd_sc_hd xor2_1 (two) and and2_1 on a 1.8 V VPWR, Magic-extracted from the kit
#          GDS as bench/kit_energy.sh does (measurement only); p, k through kit inv_1 (3 fF wire) on
#          the same VPWR (the attacker sees one supply), from ideal PWL sources (100 ps edges).
# Equal loads: 5 fF on every gate output (hp12t: each of X and X_N of every AND/OR; kit: the XORs'
# and the AND's output). Trace = the current the attacker sees: hp12t the sum of the PC0..PC3
# (and DC0..DC3) and VPWR (the wells) source currents, kit the VPWR current, written at every
# simulator time point.
# Inputs: for each key k = 0..3 in turn, the 4 plaintexts in de Bruijn order B(4,2) plus the
# first again (17 inputs), so inputs 2..17 of a key hold every ordered pair (previous, current)
# once; the first of each key block (after another key) is warm-up, not used.
# One ngspice session per build and frequency, one thread each (bench/spiceinit.sh), JOBS at once
# (default 3). Time step T/1000 at 1 MHz, T/2000 at 25 MHz (as bench/energy.sh).
# Then bench/cpa.py: logic check (PASS/FAIL lines) and the CPA -> build/reports/cpa.md, cpa.tsv.
# Usage: bench/cpa.sh            (JOBS=N sessions at once; CPA_DIR=DIR work dir, default build/cpa; EXT=DIR netlists;
#                                 SKIP_SPICE=1 reuses the traces; CPA_EXP, CPA_NMAX passed to cpa.py)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
top=$PWD
t_start=$(date +%s)
VPC=1.8 VDD=1.8 TEMP=25 CL=5f
JOBS=${JOBS:-3}
PERIODS="1000 40"
die() { echo "cpa: $*" >&2; exit 2; }
PY=${PYTHON:-python3}   # make reports passes its venv's Python (bench/requirements.txt)
for t in ngspice magic awk $PY; do command -v $t >/dev/null || die "tool $t not found"; done
$PY -c 'import numpy' 2>/dev/null || die "$PY has no NumPy (bench/requirements.txt)"
ext=$(realpath -m ${EXT:-$top/build/ext})   # EXT=DIR: other extracted netlists
for c in adbuf_1 adand2_1 ador2_1 adbuf_sec_1 adand2_sec_1 ador2_sec_1; do
    [ -s $ext/hp12t__$c.pex.spice ] || die "no extracted netlist ${ext#$top/}/hp12t__$c.pex.spice (make builds it)"
done
kit=$KIT_HD
[ -s $kit/gds/sky130_fd_sc_hd.gds ] || die "no kit GDS $kit/gds/sky130_fd_sc_hd.gds"
d=$(realpath -m ${CPA_DIR:-$top/build/cpa}); mkdir -p $d $top/build/reports
source $top/bench/model.sh   # dcpulse, debruijn
source $top/bench/meas.sh    # calc
db=($(debruijn 4)); P=(); K=()
for k in 0 1 2 3; do for p in "${db[@]}"; do P+=($p); K+=($k); done; done
N=${#P[@]}
# the inputs of every session (cpa.py reads them): index, plaintext, key
for ((c=0;c<N;c++)); do echo "$c ${P[c]} ${K[c]}"; done > $d/inputs.txt
bits() { local -n a=$1; local s= c; for c in "${a[@]}"; do s+=$(( c >> $2 & 1 )); done; echo $s; }

# PWL of a bit string, one bit a period, switching at (c + F) T with 100 ps edges
pwl() { awk -v b=$1 -v f=$2 -v T=$T -v V=$3 'BEGIN{s="0 " substr(b,1,1)*V; for(c=1;c<length(b);c++){
    p=substr(b,c,1); q=substr(b,c+1,1); if(p==q) continue
    s=s sprintf(" %.12gn %s %.12gn %s", (c+f)*T, p*V, (c+f)*T+0.1, q*V) } print s}'; }

# --- hp12t decks (plain, sec). An instance: cell, then PORT=net for the ports of its .subckt line
inst() {   # inst NAME CELL PORT=net...; VGND/VNB -> 0, VPWR/VPB -> vpwr
    local name=$1 cell=hp12t__$2 p o=; shift 2; declare -A n; local a
    for a in "$@"; do n[${a%%=*}]=${a#*=}; done
    grep -q "^\.subckt $cell " $ext/$cell.pex.spice 2>/dev/null || { echo "* ERROR: no .subckt $cell in build/ext"; return 1; }
    for p in $(awk -v c=$cell '$1==".subckt" && $2==c {for(i=3;i<=NF;i++) print $i; exit}' $ext/$cell.pex.spice); do
        case $p in VGND|VNB) o+=" 0";; VPWR|VPB) o+=" vpwr";;
            *) [ -n "${n[$p]:-}" ] || { echo "* ERROR: port $p of $cell unconnected"; return 1; }; o+=" ${n[$p]}";; esac
    done
    echo "X$name$o $cell"; }
hp12t_deck() {   # hp12t_deck SFX (''|_sec)
    local s=$1 dc k i v
    echo "* cpa: (p0^k0)&(p1^k1) in hp12t${s:-} 2N-2N2P gates, tt, T = $T ns"
    echo ".lib $SPICELIB tt"
    for c in adbuf adand2 ador2; do echo ".include $ext/hp12t__${c}${s}_1.pex.spice"; done
    echo ".temp $TEMP"; echo ".option gmin=1e-15"
    for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 $VPC $(calc "$k*$T/4")n $(calc $T/4)n $(calc $T/4)n $(calc $T/4)n ${T}n)"; done
    [ -n "$s" ] && for k in 0 1 2 3; do echo "VDC$k dc$k 0 $(dcpulse $k $T $VPC)"; done
    echo "VPWR vpwr 0 $VPC"
    dc() { [ -n "$s" ] && echo "DC=dc$1"; }
    # ideal dual-rail inputs on PC3: input c is on them from (c + 0.6) T, its drivers rise at (c + 1) T
    for v in p0:P:0 p1:P:1 k0:K:0 k1:K:1; do IFS=: read n a i <<< "$v"
        echo "Vs_$n s_$n 0 PWL($(pwl $(bits $a $i) 0.6 1))"
        echo "Bi_$n i_$n 0 V = v(s_$n) * v(pc3)"
        echo "Bin_$n in_$n 0 V = (1 - v(s_$n)) * v(pc3)"
        inst d_$n adbuf${s}_1 A=i_$n A_N=in_$n PC=pc0 $(dc 0) X=$n X_N=${n}n
        echo "Cw_$n $n 0 3f"; echo "Cwn_$n ${n}n 0 3f"
    done
    for i in 0 1; do   # x_i = p_i ^ k_i: a = p & !k, b = !p & k on PC1, x = a | b on PC2
        inst a$i adand2${s}_1 A=p$i A_N=p${i}n B=k${i}n B_N=k$i PC=pc1 $(dc 1) X=a$i X_N=a${i}n
        inst b$i adand2${s}_1 A=p${i}n A_N=p$i B=k$i B_N=k${i}n PC=pc1 $(dc 1) X=b$i X_N=b${i}n
        inst o$i ador2${s}_1 A=a$i A_N=a${i}n B=b$i B_N=b${i}n PC=pc2 $(dc 2) X=x$i X_N=x${i}n
    done
    inst y adand2${s}_1 A=x0 A_N=x0n B=x1 B_N=x1n PC=pc3 $(dc 3) X=y X_N=yn
    for n in a0 a0n b0 b0n a1 a1n b1 b1n x0 x0n x1 x1n y yn; do echo "CL_$n $n 0 $CL"; done
    echo ".control"
    echo "tran $tstep $(( (N + 3) * T ))n"
    # the attacker's trace: the current every supply delivers, summed: PC (and DC) and VPWR (wells)
    echo "let itot = -($(for k in 0 1 2 3; do echo -n "i(VPC$k)+"; [ -n "$s" ] && echo -n "i(VDC$k)+"; done)i(VPWR))"
    echo "wrdata trace.txt itot v(a0) v(a0n) v(b0) v(b0n) v(a1) v(a1n) v(b1) v(b1n) v(x0) v(x0n) v(x1) v(x1n) v(y) v(yn)"
    echo "quit"; echo ".endc"; echo ".end"
}

# --- kit deck: extract xor2_1, and2_1, inv_1 from the kit GDS (as bench/kit_energy.sh)
kspice=$kit/spice/sky130_fd_sc_hd.spice
kports() { awk -v c=sky130_fd_sc_hd__$1 '$1==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i; exit}' $kspice; }
kd=$d/kit_cells; mkdir -p $kd
if [ -z "${SKIP_SPICE:-}" ]; then
    ( cd $kd
      { echo "gds read $kit/gds/sky130_fd_sc_hd.gds"
        echo "ext2spice default; ext2spice format ngspice; ext2spice scale off; ext2spice cthresh 0; ext2spice rthresh 0"
        for c in xor2_1 and2_1 inv_1; do echo "load sky130_fd_sc_hd__$c; extract all; ext2spice"; done
        echo "quit -noprompt"; } > ext.tcl
      rm -f sky130_fd_sc_hd__*.spice
      magic -dnull -noconsole -rcfile $MAGICRC ext.tcl > magic.log 2>&1 </dev/null
      for c in xor2_1 and2_1 inv_1; do   # flat deck with pin labels: wrap it with the kit's port order
          f=sky130_fd_sc_hd__$c
          [ -s $f.spice ] || die "no extraction of $f (${kd#$top/}/magic.log)"
          for q in $(kports $c); do grep -Eq "^[XC].* $q( |$)" $f.spice || die "pin $q of $f not in its extraction"; done
          # VPB-VPWR and VNB-VGND capacitors never charge (tied) and upset the step control (kit_energy.sh)
          { echo ".subckt $f $(kports $c)"; grep -E '^[XCR]' $f.spice \
              | awk '!($1 ~ /^C/ && (($2=="VPB"&&$3=="VPWR") || ($2=="VPWR"&&$3=="VPB") || ($2=="VNB"&&$3=="VGND") || ($2=="VGND"&&$3=="VNB")))'
            echo ".ends"; } > $f.sub.spice
      done ) || exit 2
fi
kinst() {   # kinst NAME CELL PORT=net...
    local name=$1 c=$2 p o=; shift 2; declare -A n; local a
    for a in "$@"; do n[${a%%=*}]=${a#*=}; done
    for p in $(kports $c); do case $p in VGND|VNB) o+=" 0";; VPWR|VPB) o+=" vpwr";; *) o+=" ${n[$p]}";; esac; done
    echo "X$name$o sky130_fd_sc_hd__$c"; }
kit_deck() {
    echo "* cpa: (p0^k0)&(p1^k1) in sky130_fd_sc_hd cells, 1.8 V DC, tt, T = $T ns"
    echo ".lib $SPICELIB tt"
    for c in xor2_1 and2_1 inv_1; do echo ".include $kd/sky130_fd_sc_hd__$c.sub.spice"; done
    echo ".temp $TEMP"; echo ".option gmin=1e-15 reltol=1e-4"
    echo "VPWR vpwr 0 $VDD"
    # input c from c T (the inverter's input is the complement of the bit)
    for v in p0:P:0 p1:P:1 k0:K:0 k1:K:1; do IFS=: read n a i <<< "$v"
        echo "Vs_$n s_$n 0 PWL($(pwl $(bits $a $i | tr 01 10) 0 $VDD))"
        kinst d_$n inv_1 A=s_$n Y=$n; echo "Cw_$n $n 0 3f"
    done
    kinst x0 xor2_1 A=p0 B=k0 X=x0; kinst x1 xor2_1 A=p1 B=k1 X=x1; kinst y and2_1 A=x0 B=x1 X=y
    for n in x0 x1 y; do echo "CL_$n $n 0 $CL"; done
    echo ".control"
    echo "tran $tstep $(( N * T ))n"
    echo "let itot = -i(VPWR)"
    echo "wrdata trace.txt itot v(x0) v(x1) v(y)"
    echo "quit"; echo ".endc"; echo ".end"
}

$top/bench/spiceinit.sh $d   # one thread a session
runs=
for b in plain sec kit; do for T in $PERIODS; do
    w=$d/${b}_$T; mkdir -p $w; cp $d/.spiceinit $w/; runs+=" $w"
    tstep=$(awk -v T=$T 'BEGIN{printf "%.6gp", T*1000/(T <= 40 ? 2000 : 1000)}')
    case $b in plain) hp12t_deck "" ;; sec) hp12t_deck _sec ;; kit) kit_deck ;; esac > $w/cpa.cir \
        || die "deck ${w#$top/}/cpa.cir not written"
    grep -m1 '^\* ERROR' $w/cpa.cir && die "deck ${w#$top/}/cpa.cir incomplete"
done; done
if [ -z "${SKIP_SPICE:-}" ]; then
    echo $runs | tr ' ' '\n' | xargs -r -P $JOBS -I{} bash -c "cd {} && rm -f trace.txt && source $top/bench/spice_retry.sh && spice_retry cpa.cir"
fi
for w in $runs; do [ -s $w/trace.txt ] || die "no trace from ${w#$top/} (${w#$top/}/ngspice.log)"; done
CPA_CMD="bench/cpa.sh" CPA_SPICE_SECS=$(( $(date +%s) - t_start )) $PY $top/bench/cpa.py $d
