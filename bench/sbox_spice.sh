#!/bin/bash
# ngspice proof of the placed-and-routed PRESENT S-box (build/block/present_sbox/present_sbox.gds;
# with SBOX=present_sbox_sec the same S-box from the leak-resistant _sec gates, make's
# build/sbox/present_sbox_sec.v, whose DC0..DC3 get bench/model.sh's dcpulse), one ngspice
# session per corner, on Magic's flat extraction of the merged GDS: devices as
# extracted, wiring as routed, parasitic capacitance only (no wire resistance).
# Four-phase trapezoidal PC0..PC3 as bench/phase.sh (period T, PCk delayed k*T/4; each quarter
# ramp-up / hold / ramp-down / wait). Evaluation j: x is stable across PC0's rise at j*T (x
# changes at j*T - T/8, mid-way through PC0's wait, when no s2d output is held: a change during
# PC0's hold passes straight through the s2d, which follows A while PC0 is high, so the value
# reaches L1 one period early: seen in a trial with changes at 3T/8); entry PC0, L1..L3 on PC1..PC3 of
# the same period, L4 PC0 and L5 PC1 of the next; the d2s cells set y during PC1's rise at
# (j+1)*T + T/4..T/2 and hold it until the next evaluation's PC1 rise. y is read at
# (j+1)*T + 3T/4 and (j+2)*T + T/8, decided against VPWR/2 and required within 10% of a rail.
# Sequence: warm-up 9, then 0..F, then stride 7 (0,7,E,...,9): 32 judged evaluations, each input
# after two different predecessors. y0..y3 each load 5 fF, as in bench/kit_sbox.sh.
# Energy per evaluation, every supply (issue 20), over the 16 first-pass inputs:
#   PC: per input, sum over PCk of v*(-i) over one period from PCk's own rise (so PC2, PC3 and
#     the entry/L1 parts of PC0, PC1 are this input's; L4/L5 are its predecessor's);
#   DC (the _sec S-box): DCk's pulse lies inside PCk's window, so the same windows;
#   VPWR: a DC source, so the per-period mean over 16 periods from PC1's rise of period 2: they
#     hold the exit flips of inputs 1..16 (PC1's rise of the period after the input) and the
#     entry flips of inputs 3..18 (x changes mid-way through PC0's wait).
# At T = 40 ns and, at tt, 1000 ns (tests/sbox_kit.sh gates the 1 MHz total against the
# kit; 16 first-pass evaluations judged there too); with SBOX_FULL=1 (make reports) also 1000 ns
# at ss and, at tt, a sweep of T to find the fastest PC at which all 32 evaluations pass
# (reported, not gated; left out of make check for its run time).
# Writes build/reports/sbox_spice_<corner>.md and .tsv, the energies per evaluation for
# tests/sbox_kit.sh (sbox_sec_spice_<corner>.*; with TABLEFILE: build/bench/sbox_<corner>_table/
# sbox_spice.*); '-' for a figure whose measurement ngspice did not write (never 0).
# Judged (tests/judge.sh) on gate.tsv in the run folder (build/bench/sbox_<corner>[_table]), one
# row per judged T (40 ns; at tt also 1000 ns): wrong == 0 (evaluations whose outputs miss the
# table or a rail by 10%, or were not read) and missing == 0 (output readings and energy
# measurements ngspice did not write); the line is "PASS|FAIL <name> <S-box>: ...".
# Usage: bench/sbox_spice.sh tt|ss [TABLEFILE]   (TABLEFILE: a truth table to judge against,
# default tests/cases/present_sbox.txt; a damaged copy shows the check can fail)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
corner=${1:-}; table=$(realpath ${2:-tests/cases/present_sbox.txt})
sb=${SBOX:-present_sbox}; tag=${sb#present_}; name=${tag}_spice_$corner   # sbox or sbox_sec
kit_corner "$corner" tt ss
case $corner in   # slow: the 1 MHz run (tt always: tests/sbox_kit.sh gates it)
    tt) vpc=1.8; temp=25; sweep=${SBOX_FULL:+"20 10 5 2.5 1.25"}; slow=1 ;;
    ss) vpc=1.6; temp=100; sweep=""; slow=${SBOX_FULL:-} ;;
esac
t_start=$(date +%s)
top=$PWD; blk=$top/build/block/$sb
. $top/bench/meas.sh   # calc
d=$top/build/bench/${tag}_$corner${2:+_table}; rm -rf $d; mkdir -p $d; cd $d
rep=$top/build/reports/$name.md; [ -n "${2:-}" ] && rep=$d/sbox_spice.md   # another table: report beside it
rm -f ${rep%.md}.tsv     # no figure from an earlier run survives a failed one
# the verdict, once a run: the judge on gate.tsv (when a step before the simulation stops, the
# table is missing: a FAIL by name, the reason on the line before)
verdict() { $top/tests/judge.sh $name $d/gate.tsv -s $sb 'wrong==0' 'missing==0'; exit 0; }
cannot() { echo "$name: $*" >&2; verdict; }
[ -f $blk/$sb.gds ] && [ -f $blk/$sb.def ] || cannot "no routed S-box $sb (make check routes it: tests/block.sh)"
cp $blk/$sb.gds $blk/$sb.def .     # a snapshot: the block may be rebuilt meanwhile
$top/bench/spiceinit.sh

# ---- truth table and sequence -------------------------------------------------------------
declare -A tbl
while read -r i o; do tbl[$((16#$i))]=$((16#$o)); done < <(grep -v '^#' $table | awk 'NF == 2')
[ ${#tbl[@]} = 16 ] || cannot "$table has ${#tbl[@]} distinct rows, want 16"
seq=(9); for ((k = 0; k < 16; k++)); do seq+=($k); done; for ((k = 0; k < 16; k++)); do seq+=($((7 * k % 16))); done
n=${#seq[@]}                  # 33: seq[0] is the warm-up, not judged

# ---- extraction: label the row-0 followpin rails (lowest VGND and VPWR met1 FOLLOWPIN) --------
rail() {   # rail NET -> "x y" in um: 0.5 um in from the left end of its lowest met1 followpin
    awk -v net=$1 '/^UNITS DISTANCE MICRONS/{u=$4} /^SPECIALNETS/{s=1} /^END SPECIALNETS/{s=0}
        s && /^ *- /{nm=$2} s && nm==net && /met1/ && /FOLLOWPIN/ {
            gsub(/[()]/, ""); for (i = 1; i <= NF; i++) if ($i == "FOLLOWPIN") {x=$(i+1); y=$(i+2)}
            if (best == "" || y < best) {best=y; bx=x} }
        END {if (best != "") printf "%.3f %.3f", bx/u + 0.5, best/u}' $sb.def
}
vgnd_xy=$(rail VGND); vpwr_xy=$(rail VPWR)
[ -n "$vgnd_xy" ] && [ -n "$vpwr_xy" ] || cannot "no met1 followpins in the DEF"
GDS=$d/$sb.gds TOP=$sb OUT=$d/sbox.pex.spice VGND_XY="$vgnd_xy" VPWR_XY="$vpwr_xy" \
    magic -dnull -noconsole -rcfile $MAGICRC $top/bench/sbox_extract.tcl > extract.log 2>&1
[ -s sbox.pex.spice ] || cannot "extraction failed (${d#$top/}/extract.log)"
# every device body must sit on one of the two labelled rails, and every pin must be a net
bodies=$(awk '/^X/ {print $5}' sbox.pex.spice | sort -u | tr '\n' ' ')
[ "$bodies" = "VGND VPWR " ] || cannot "device bodies on '$bodies', want VGND VPWR"
dcs=; grep -qw DC0 $blk/$sb.def && dcs="DC0 DC1 DC2 DC3"   # the _sec S-box's discharge clocks
for p in x0 x1 x2 x3 y0 y1 y2 y3 PC0 PC1 PC2 PC3 $dcs; do
    grep -qw $p sbox.pex.spice || cannot "no net $p in the extraction"
done
# zero-valued coupling capacitors (about 40% of them) only cost solver time
awk '/^C/ && $4 ~ /^0f?$/ {next} {print}' sbox.pex.spice > sbox.nz.spice
ndev=$(grep -c '^X' sbox.pex.spice); ncap=$(grep -c '^C' sbox.nz.spice)

# ---- the deck -----------------------------------------------------------------------------
# x edges T/100, at most 100 ps (bench/kit_sbox.sh's inputs): T/100 alone (10 ns at 1 MHz) cost
# some 30 fJ (x rising) and 55 fJ (falling) of crowbar current in the entry cells' static inverters
pwl() {   # pwl BIT: level of x bit across the sequence, changing at j*T - T/8
    local b=$1 s v p j
    p=$(( seq[0] >> b & 1 )); s="0 {$p*VPC}"
    for ((j = 1; j < n; j++)); do
        v=$(( seq[j] >> b & 1 ))
        s+=" {$j*T-T/8} {$p*VPC} {$j*T-T/8+min(T/100,1e-10)} {$v*VPC}"; p=$v
    done
    echo "$s"
}
meas_logic() {   # meas_logic TAG T_NS [NEVAL]: y at two points of evaluations 1..NEVAL (default all)
    local tag=$1 T=$2 e=${3:-$((n - 1))} j b
    for ((j = 1; j <= e; j++)); do for b in 0 1 2 3; do
        echo "meas tran ${tag}a_${j}_$b find v(y$b) at=$(awk -v j=$j -v T=$T 'BEGIN{print (j+1)*T + 3*T/4}')n"
        echo "meas tran ${tag}b_${j}_$b find v(y$b) at=$(awk -v j=$j -v T=$T 'BEGIN{print (j+2)*T + T/8}')n"
    done; done
}
meas_energy() {   # meas_energy TAG T_NS: first pass (header: the windows)
    local tag=$1 T=$2 j k
    for k in 0 1 2 3; do echo "let p$k = v(pc$k) * (-i(vpc$k))"; done
    for ((j = 1; j <= 16; j++)); do for k in 0 1 2 3; do
        echo "meas tran ${tag}_${j}_$k integ p$k from=$(calc "$j*$T + $k*$T/4")n to=$(calc "($j+1)*$T + $k*$T/4")n"
    done; done
    for k in $dcs; do   # DCk over PCk's 16 windows
        echo "let pd$k = v($k) * (-i(v$k))"
        echo "meas tran ${tag}_$k integ pd$k from=$(calc "$T + ${k#DC}*$T/4")n to=$(calc "17*$T + ${k#DC}*$T/4")n"
    done
    echo "let pv = v(vpwr) * (-i(vpwr))"
    echo "meas tran ${tag}_vpwr integ pv from=$(calc "2*$T + $T/4")n to=$(calc "18*$T + $T/4")n"
}
run() {   # run T_NS NEVAL DIV RELTOL: transient through the read-out of evaluation NEVAL, tmax T/DIV
    # energy is a small difference of charge sent and recovered: at the default reltol 1e-3 the
    # per-input figures moved by 10-20% with tmax; 1e-4 (40 ns) and 1e-5 (1 MHz) settle them
    echo "alterparam T=$1n"; echo "reset"; echo "option reltol=$4"     # after reset, or reset undoes it
    echo "tran $(awk -v T=$1 'BEGIN{print T/400}')n $(awk -v T=$1 -v e=$2 'BEGIN{print (e+2)*T + T/4}')n 0 $(awk -v T=$1 -v q=$3 'BEGIN{print T/q}')n"
}
half=$(awk -v v=$vpc 'BEGIN{print v/2}')
{
echo "* PRESENT S-box, routed and extracted (C only), corner $corner"
echo ".lib $SPICELIB $corner"
echo ".include $d/sbox.nz.spice"
echo ".temp $temp"
# KLU: about 2.5x faster on this deck; gmin 1e-15: the default 1e-12 adds leakage to the 1 MHz floor
echo ".option gmin=1e-15 klu"
echo ".param VPC=$vpc T=40n"
for k in 0 1 2 3; do echo "VPC$k PC$k 0 PULSE(0 {VPC} {$k*T/4} {T/4} {T/4} {T/4} {T})"; done
# DC_k: bench/model.sh's dcpulse (3T/32 into PC_k's wait, T/32 ramps, T/16 high), written in T
[ -n "$dcs" ] && for k in 0 1 2 3; do echo "VDC$k DC$k 0 PULSE(0 {VPC} {($k+3)*T/4+3*T/32} {T/32} {T/32} {T/16} {T})"; done
echo "VPWR VPWR 0 {VPC}"
echo "VGND VGND 0 0"
for b in 0 1 2 3; do echo "Cy$b y$b 0 5f"; done
for b in 0 1 2 3; do echo "Vx$b x$b 0 PWL($(pwl $b))"; done
echo ".control"
run 40 $((n - 1)) 200 1e-4
meas_logic L40_ 40
meas_energy E40 40
# latency, seen once: 0 -> 1 (y 0xC -> 0x5) sets y0; PC0 50% at j*T + T/8 with j = 2
echo "meas tran lat_y0 when v(y0)=$half rise=1 td=$(awk 'BEGIN{print 2*40 + 40/8}')n"
if [ -n "$slow" ]; then   # the first pass only: its 16 evaluations, read out by 18T + T/8
    run 1000 16 200 1e-5
    meas_logic L1000_ 1000 16
    meas_energy E1000 1000
fi
for T in $sweep; do run $T $((n - 1)) 100 1e-3; meas_logic "S${T/./p}_" $T; done
echo "quit"
echo ".endc"
echo ".end"
} > sbox.cir
t0=$(date +%s); ngspice -b sbox.cir > ngspice.log 2>&1; secs=$(( $(date +%s) - t0 ))
# SBOX_FULL at tt: a second session for bench/leakage_report.py, every ordered pair of inputs
# (de Bruijn B(16,2) after the warm-up) at T = 40 ns: the current of every supply summed
# (PC0..PC3, DC0..DC3, VPWR) and VPWR's alone, written at every time step (sbox_mi.txt: t isum
# t ivpwr), with the input sequence (sbox_mi_seq.txt)
if [ -n "${SBOX_FULL:-}" ] && [ $corner = tt ]; then
    main_seq=("${seq[@]}")
    seq=(9 $(awk 'BEGIN{for (a = 0; a < 16; a++) {s = s a " "; for (b = a + 1; b < 16; b++) s = s a " " b " "} print s 0}'))
    n=${#seq[@]}
    echo "${seq[*]}" > sbox_mi_seq.txt
    { sed '/^Vx0 /,$d' sbox.cir   # the same circuit up to its input sources
      for b in 0 1 2 3; do echo "Vx$b x$b 0 PWL($(pwl $b))"; done
      echo ".control"
      run 40 $((n - 1)) 200 1e-4
      echo "let isum = -(i(vpc0) + i(vpc1) + i(vpc2) + i(vpc3)$(for k in $dcs; do echo -n " + i(v$k)"; done) + i(vpwr))"
      echo "let ivpwr = -i(vpwr)"
      echo "wrdata sbox_mi.txt isum ivpwr"
      echo "quit"; echo ".endc"; echo ".end"; } > sbox_mi.cir
    ngspice -b sbox_mi.cir > sbox_mi.log 2>&1
    seq=("${main_seq[@]}"); n=${#seq[@]}
fi
# all measurements into one table: name value
declare -A M
while read -r k v; do M[$k]=$v; done < <(awk '{ i = index($0, "="); if (!i) next; nm = substr($0, 1, i - 1); gsub(/ /, "", nm)
    if (nm !~ /^[a-z0-9_]+$/) next; split(substr($0, i + 1), q, " "); print tolower(nm), q[1] }' ngspice.log)
[ -n "${M[l40_a_1_0]:-}" ] || echo "$name: ngspice produced no measurements (${d#$top/}/ngspice.log)" >&2
num() { [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# ---- logic TAG T_NS [NEVAL] -> bad.txt: "wrong missing" (evaluations not right, readings not
# written); the first five wrong ones in $fails ------------------------------------------------
logic() {
    local tag=${1,,} tn=$2 e=${3:-$((n - 1))} j b x v pt seen ok bad=0 miss=0 margin; fails=""
    for ((j = 1; j <= e; j++)); do
        seen=""; ok=1; margin=""
        for pt in a b; do
            v=0
            for b in 3 2 1 0; do
                x=${M[${tag}${pt}_${j}_$b]:-}
                num "$x" || { ok=0; miss=$((miss + 1)); margin=" (no measurement)"; continue; }
                awk -v x=$x -v h=$half 'BEGIN{exit !(x > h)}' && v=$((v | 1 << b))
                awk -v x=$x -v d=$vpc 'BEGIN{exit !(x <= 0.1*d || x >= 0.9*d)}' || { ok=0; margin=" (y$b = $x V, not within 10% of a rail)"; }
            done
            [ $v = ${tbl[${seq[j]}]} ] || ok=0
            seen+="$(printf '0x%X' $v)/"
        done
        [ $ok = 1 ] && continue
        bad=$((bad + 1))
        [ $bad -le 5 ] && fails+="$name: input $(printf '0x%X after 0x%X: expected 0x%X' ${seq[j]} ${seq[j-1]} ${tbl[${seq[j]}]}), seen ${seen%/} (at 3T/4 / at T/8 of the next period, T = $tn ns)$margin"$'\n'
    done
    echo $bad $miss > bad.txt
}
logic L40_ 40; read -r bad40 miss40 < bad.txt; fails40=$fails
bad1k=0; fails1k=; [ -n "$slow" ] && { logic L1000_ 1000 16; read -r bad1k miss1k < bad.txt; fails1k=$fails; }
# the energy measurements of TAG that ngspice did not write
emiss() { local tag=${1,,} j k c=0
    for ((j = 1; j <= 16; j++)); do for k in 0 1 2 3; do num "${M[${tag}_${j}_$k]:-}" || c=$((c + 1)); done; done
    for k in $dcs vpwr; do num "${M[${tag}_${k,,}]:-}" || c=$((c + 1)); done; echo $c; }
# AWK: a number test, and a sum that is '-' unless every term is a number
AWK='function num(v) { return v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
     function sum(s,   a, n, i, t) { n = split(s, a, " "); for (i = 1; i <= n; i++) { if (!num(a[i])) return "-"; t += a[i] } return t }'
# energy statistics over the 16 first-pass inputs
estats() {   # estats TAG -> "min max mean ned nsd" in fJ ('-' when a measurement is missing); per-input list in elist_TAG.txt
    local tag=${1,,} j k e vals=""
    elist=""
    for ((j = 1; j <= 16; j++)); do
        e=0; for k in 0 1 2 3; do x=${M[${tag}_${j}_$k]:-}
            if num "$x" && [ $e != - ]; then e=$(awk -v a=$e -v b=$x 'BEGIN{print a+b}'); else e=-; fi; done
        vals+="$e "; elist+="$([ $e = - ] && echo - || awk -v e=$e 'BEGIN{printf "%.1f", e*1e15}') "
    done
    echo "$elist" > elist_$tag.txt
    echo $vals | awk "$AWK"'{for(i=1;i<=NF;i++) if (!num($i)) {print "- - - - -"; exit}
        mn=$1; mx=$1; s=0; for(i=1;i<=NF;i++){if($i<mn)mn=$i; if($i>mx)mx=$i; s+=$i} m=s/NF
        for(i=1;i<=NF;i++) q+=($i-m)^2; sd=sqrt(q/NF)
        printf "%.1f %.1f %.1f %.4f %.4f", mn*1e15, mx*1e15, m*1e15, (mx-mn)/mx, sd/m}'
}
read -r mn40 mx40 _ ned40 nsd40 <<< "$(estats E40)"; el40=$(cat elist_e40.txt)
[ -n "$slow" ] && { read -r mn1k mx1k _ ned1k nsd1k <<< "$(estats E1000)"; el1k=$(cat elist_e1000.txt); }
parts() {   # parts TAG -> "pc dc vpwr total": mean fJ per evaluation over the 16 first-pass inputs
    # ('-' for a part with a measurement missing, and then for the total)
    local tag=${1,,} j k pc=0 dc=0
    for ((j = 1; j <= 16; j++)); do for k in 0 1 2 3; do pc+=" ${M[${tag}_${j}_$k]:--}"; done; done
    for k in $dcs; do dc+=" ${M[${tag}_${k,,}]:--}"; done
    awk -v pc="$pc" -v dc="$dc" -v v="${M[${tag}_vpwr]:--}" "$AWK"' function f(x) { return num(x) ? sprintf("%.1f", x) : "-" }
        BEGIN{pc = sum(pc); dc = sum(dc); v = sum(v); if (num(pc)) pc /= 16e-15; if (num(dc)) dc /= 16e-15; if (num(v)) v /= 16e-15
        printf "%s %s %s %s", f(pc), f(dc), f(v), (num(pc) && num(dc) && num(v)) ? f(pc + dc + v) : "-"}'
}
read -r pc40 dc40 v40 tot40 <<< "$(parts E40)"
[ -n "$slow" ] && read -r pc1k dc1k v1k tot1k <<< "$(parts E1000)"
lat=$(awk -v t=${M[lat_y0]:--} "$AWK"' BEGIN{print num(t) ? sprintf("%.2f", t*1e9 - 2*40 - 40/8) : "-"}')
# frequency sweep (tt)
fmax=40; sweeptxt=""; stop=0
for T in $sweep; do      # fastest T of an unbroken run of passes from 40 ns down
    logic "S${T/./p}_" $T; read -r b _ < bad.txt; sweeptxt+="T = $T ns: $b of 32 wrong; "
    if [ $b = 0 ] && [ $stop = 0 ]; then fmax=$T; else stop=1; fi
done
[ $bad40 = 0 ] || fmax="-"

# ---- report -------------------------------------------------------------------------------
mkdir -p $top/build/reports
total=$(( $(date +%s) - t_start ))
{
echo "# PRESENT S-box$([ -n "$dcs" ] && echo " from the leak-resistant _sec gates") on the routed layout, ngspice, corner $corner ($vpc V, $temp C)"
echo
echo "Made by \`${SBOX:+SBOX=$sb }bench/sbox_spice.sh $corner${2:+ $2}\` on Magic's flat extraction of"
echo "build/block/$sb/$sb.gds ($ndev devices, $ncap capacitors, C only: no wire R)."
echo "ngspice session $secs s, whole script $total s. Logic at T = 40 ns: $((32 - bad40)) of 32 evaluations right"
echo "(16 inputs in order, then stride 7; y read at (j+1)T + 3T/4 and (j+2)T + T/8, within 10% of a rail)."
echo "Latency: x sampled at PC0's rise (50% at jT + T/8); y0 crosses VPWR/2 $lat ns after it at T = 40 ns,"
echo "i.e. in PC1's rise of the next period."
[ -n "$sweep" ] && echo "Frequency sweep (same session): ${sweeptxt}fastest passing T = $fmax ns."
echo
echo "Energy per evaluation, inputs 0..F of the first pass (each after its predecessor in 0..F; 0 after 9), every"
echo "supply: PC0..PC3 per input, one period from each PC's own rise (entry..L3 of the input, L4/L5 of its"
echo "predecessor)${dcs:+; DC0..DC3 in the same windows as their PC}; VPWR (DC supply of the entry and exit"
echo "cells' static parts and of the wells) over 16 periods from PC1's rise of period 2, which hold the"
echo "exit flips of these 16 inputs, divided by 16. Total = the sum of the means. y0..y3 load 5 fF each."
echo "${slow:+At 1 MHz the same 16 evaluations are judged: $((16 - bad1k)) of 16 right.}"
echo
echo "| T | PC min (fJ) | PC max (fJ) | PC mean (fJ) | PC NED | PC NSD |${dcs:+ DC mean (fJ) |} VPWR mean (fJ) | total mean (fJ) |"
echo "|---|---|---|---|---|---|${dcs:+---|}---|---|"
echo "| 40 ns | $mn40 | $mx40 | $pc40 | $ned40 | $nsd40 |${dcs:+ $dc40 |} $v40 | $tot40 |"
[ -n "$slow" ] && echo "| 1000 ns (1 MHz) | $mn1k | $mx1k | $pc1k | $ned1k | $nsd1k |${dcs:+ $dc1k |} $v1k | $tot1k |"
echo
echo "PC per input 0..F (fJ), T = 40 ns: $el40"
[ -n "$slow" ] && echo && echo "PC per input 0..F (fJ), T = 1000 ns: $el1k"
} > $rep
# the energies per evaluation for tests/sbox_kit.sh (wrong: evaluations judged wrong at that T)
{ printf 'T_ns\tpc_fJ\tdc_fJ\tvpwr_fJ\ttotal_fJ\twrong\n'; printf '40\t%s\t%s\t%s\t%s\t%s\n' $pc40 $dc40 $v40 $tot40 $bad40
  [ -n "$slow" ] && printf '1000\t%s\t%s\t%s\t%s\t%s\n' $pc1k $dc1k $v1k $tot1k $bad1k; } > ${rep%.md}.tsv
printf '%s' "$fails40$fails1k" >&2
echo "$name: ngspice $secs s, total $total s"
{ printf 'sbox\tT_ns\twrong\tmissing\tevaluations\ttotal_fJ\tpc_fJ\tdc_fJ\tvpwr_fJ\tpc_NED\n'
  printf '%s\t40\t%s\t%s\t32\t%s\t%s\t%s\t%s\t%s\n' $sb $bad40 $((miss40 + $(emiss E40))) $tot40 $pc40 $dc40 $v40 $ned40
  [ -n "$slow" ] && printf '%s\t1000\t%s\t%s\t16\t%s\t%s\t%s\t%s\t%s\n' $sb $bad1k $((miss1k + $(emiss E1000))) $tot1k $pc1k $dc1k $v1k $ned1k; } > $d/gate.tsv
verdict
