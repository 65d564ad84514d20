#!/bin/bash
# Kit reference for the 2N-2N2P energy spread (bench/energy.sh): sky130_fd_sc_hd nand2_1, a21oi_1
# and o22ai_1 from a 1.8 V DC supply at tt, 25 C, Magic-extracted from the kit GDS with parasitic C
# as our cells are (ext2spice cthresh 0, as bench/kit_sbox.sh; for measurement only, never a
# source of layout). Each input comes from an ideal PWL source (100 ps edges) through a kit inv_1
# (extracted the same way) on the copy's own driver supply; the output Y carries 5 fF, and in a
# second copy with its own drivers and supplies, 10 fF. The input codes follow a de Bruijn
# sequence B(2^n,2) plus its first code, one code per period T, so periods 1..N-1 hold every
# ordered pair (code k-1, code k) once, the change at the period's start (period 0 starts from
# the DC point of the first code).
#   energy of a pair = integral of the supply power over that period: the gate's VPWR (VPB tied
#   to it), and gate + drivers (the inv_1 supply added); min, max, mean, NED = (max-min)/max,
#   NSD = sigma/mean (population sigma) over all ordered pairs and over the pairs that change
#   the inputs (code k-1 != code k). Y is checked against the Liberty function 100 ps before the
#   end of every period, within 10% of a rail.
# One ngspice session per frequency (1 MHz and 25 MHz), JOBS at once (default 1), time step
# T/STEPS (STEPS=1000).
# Usage: bench/kit_energy.sh [CELL...]  (default: nand2_1 a21oi_1 o22ai_1; any single-output kit cell)
#        PERIODS="T..." other periods (whole ns); KIT_DIR=DIR works in DIR (default build/kit_energy);
#        TRACE=1 writes each session's gate-supply currents at every time step (trace.txt).
# Writes build/reports/kit_energy.md and build/reports/kit_energy.tsv (with CELLs named:
# build/kit_energy/kit_energy.md and .tsv); a figure whose measurement is missing is '-' there,
# and so is every figure computed from it. Judged (tests/judge.sh) on KIT_DIR/cells.tsv, one row
# per cell: missing == 0 (sessions, periods and figures the bench could not get) and wrong == 0
# (periods whose Y misses the Liberty function or a rail by 10%); problems names them. One
# PASS/FAIL line per cell. Exits non-zero only on an unknown cell name, a missing tool, or a kit
# not there (bench/kit.sh), with one line on stderr and no table.
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
top=$PWD
t_start=$(date +%s)
VDD=1.8 TEMP=25
STEPS=${STEPS:-1000}
LOADS="5 10"
PERIODS=${PERIODS:-"1000 40"}   # ns (bench/sweep.sh sets others)
for t in magic ngspice awk; do command -v $t >/dev/null || { echo "kit_energy: tool $t not found" >&2; exit 2; }; done
kit=$KIT_HD
lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kspice=$kit/spice/sky130_fd_sc_hd.spice
cells=
for c in "${@:-nand2_1 a21oi_1 o22ai_1}"; do
    for c in $c; do
        c=${c#sky130_fd_sc_hd__}
        grep -q "^\.subckt sky130_fd_sc_hd__$c " $kspice || { echo "kit_energy: unknown cell '$c' (no sky130_fd_sc_hd__$c in the kit)" >&2; exit 1; }
        cells+=" $c"
    done
done
cells=$(echo $cells)
d=$(realpath -m ${KIT_DIR:-$top/build/kit_energy}); mkdir -p $d $top/build/reports; cd $d
rm -f cells.tsv   # no verdict of an earlier run survives
$top/bench/spiceinit.sh

# --- kit ports (order of the kit's own .subckt) and Liberty function of the output (Y; X in xor2)
kports() { awk -v c=sky130_fd_sc_hd__$1 '$1==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i; exit}' $kspice; }
kinputs() { for p in $(kports $1); do case $p in VGND|VNB|VPB|VPWR|Y|X) ;; *) echo -n "$p ";; esac; done; }
kfunc() { awk -v c="sky130_fd_sc_hd__$1" '/^ *cell *\(/{on=index($0,"\""c"\"")>0} on && /^ *function *:/ {s=$0; sub(/[^"]*"/, "", s); sub(/".*/, "", s); print s; exit}' $lib; }
yof() { local c=$1 code=$2 i=0 v e; e=$(kfunc $c)
    for v in $(kinputs $c); do e=$(sed "s/\b$v\b/$(( code >> i & 1 ))/g" <<< "$e"); i=$((i+1)); done
    echo $(( e )); }
source $top/bench/model.sh   # debruijn
label() { local code=$1 n=$2 i s=; for ((i=0;i<n;i++)); do s+=$(( code >> i & 1 )); done; echo $s; }

# --- extract the cells and the driver inverter from the kit GDS (as bench/kit_sbox.sh)
declare -A MISS NIN SEQ
{ echo "gds read $kit/gds/sky130_fd_sc_hd.gds"
  echo "ext2spice default; ext2spice format ngspice; ext2spice scale off; ext2spice cthresh 0; ext2spice rthresh 0"
  for c in $cells inv_1; do echo "load sky130_fd_sc_hd__$c; extract all; ext2spice"; done
  echo "quit -noprompt"; } > ext.tcl
rm -f sky130_fd_sc_hd__*.spice
magic -dnull -noconsole -rcfile $MAGICRC ext.tcl > magic.log 2>&1 </dev/null
# the kit GDS has pin labels but no Magic ports: wrap the flat deck with the kit's port order
wrap() { local c=sky130_fd_sc_hd__$1 q
    [ -s $c.spice ] || { echo "no extraction of $c (build/kit_energy/magic.log)"; return 1; }
    for q in $(kports $1); do grep -Eq "^[XC].* $q( |$)" $c.spice || { echo "pin $q of $c not in its extraction"; return 1; }; done
    # the deck ties VPB to VPWR and VNB to VGND: a capacitor between the two of a pair never
    # charges, and left in it made ngspice stop on "timestep too small" at some step sizes
    { echo ".subckt $c $(kports $1)"; grep -E '^[XCR]' $c.spice \
        | awk '!($1 ~ /^C/ && (($2=="VPB"&&$3=="VPWR") || ($2=="VPWR"&&$3=="VPB") || ($2=="VNB"&&$3=="VGND") || ($2=="VGND"&&$3=="VNB")))'
      echo ".ends"; } > $c.sub.spice; }
drvmiss=$(wrap inv_1)
for c in $cells; do
    [ -z "$drvmiss" ] || { MISS[$c]="driver: $drvmiss"; continue; }
    r=$(wrap $c) || { MISS[$c]=$r; continue; }
    [ "$(kports $c | tr ' ' '\n' | grep -Ec '^(Y|X)$')" = 1 ] && [ -n "$(kfunc $c)" ] || { MISS[$c]="no single output Y or X with a Liberty function"; continue; }
    ins=($(kinputs $c)); NIN[$c]=${#ins[@]}
    SEQ[$c]="$(debruijn $((1 << ${#ins[@]})))"
done

# --- one deck per frequency, every cell and load in it, each copy on its own supplies
conn() {   # conn CELL NODE-PREFIX SUPPLY: instance nodes in the kit's port order
    local p o=
    for p in $(kports $1); do case $p in VGND|VNB) o+=" 0";; VPWR|VPB) o+=" $3";; Y|X) o+=" $2y";; *) o+=" $2$p";; esac; done
    echo "$o"; }
maxN=0; for c in $cells; do [ -n "${MISS[$c]:-}" ] && continue; s=(${SEQ[$c]}); [ ${#s[@]} -gt $maxN ] && maxN=${#s[@]}; done
for T in $PERIODS; do
    w=$d/f$T; mkdir -p $w; cp .spiceinit $w/
    tstep=$(awk -v T=$T -v s=$STEPS 'BEGIN{printf "%.6gp", T*1000/s}')
    {
    echo "* kit cells from a DC supply, tt, T = $T ns, loads $LOADS fF on Y"
    echo ".lib $SPICELIB tt"
    echo ".include $d/sky130_fd_sc_hd__inv_1.sub.spice"
    for c in $cells; do [ -n "${MISS[$c]:-}" ] || echo ".include $d/sky130_fd_sc_hd__$c.sub.spice"; done
    echo ".temp $TEMP"
    echo ".option gmin=1e-15 reltol=1e-4"
    ics=
    for c in $cells; do
        [ -n "${MISS[$c]:-}" ] && continue
        seq=(${SEQ[$c]}); N=${#seq[@]}; ins=($(kinputs $c)); n=${#ins[@]}
        for ((i=0;i<n;i++)); do   # the inverter's input is the complement of the bit
            b() { echo "$(( 1 - (${seq[$1]} >> i & 1) ))"; }
            # a point only where the bit changes
            pwl="0 $(awk -v v=$(b 0) -v V=$VDD 'BEGIN{print v*V}')"
            for ((k=1;k<N;k++)); do [ $(b $((k-1))) = $(b $k) ] && continue
                pwl+=" $((k*T))n $(awk -v v=$(b $((k-1))) -v V=$VDD 'BEGIN{print v*V}') $((k*T*1000+100))p $(awk -v v=$(b $k) -v V=$VDD 'BEGIN{print v*V}')"; done
            echo "V${c}_s$i ${c}_s$i 0 PWL($pwl)"
        done
        for L in $LOADS; do
            echo "VG${c}_$L vg${c}_$L 0 $VDD"
            echo "VD${c}_$L vd${c}_$L 0 $VDD"
            # supply energies as node voltages (1 V = 1 pJ on 1 pF), integrated by the solver under
            # its truncation-error control (meas integ on the output points moved by several fJ
            # with the step; this by 0.03 fJ at reltol 1e-4)
            for s in g d; do
                echo "BE$s${c}_$L 0 e$s${c}_$L I = v(v$s${c}_$L) * (-i(V${s^^}${c}_$L))"
                echo "CE$s${c}_$L e$s${c}_$L 0 1p"
                echo "RE$s${c}_$L e$s${c}_$L 0 1e18"
                ics+=" v(e$s${c}_$L)=0"
            done
            for ((i=0;i<n;i++)); do
                echo "XD${c}_${L}_$i$(sed "s/ ${c}_${L}_A / ${c}_s$i /; s/ ${c}_${L}_y / ${c}_${L}_${ins[i]} /" <<< "$(conn inv_1 ${c}_${L}_ vd${c}_$L) ") sky130_fd_sc_hd__inv_1"
            done
            echo "XG${c}_$L$(conn $c ${c}_${L}_ vg${c}_$L) sky130_fd_sc_hd__$c"
            echo "CL${c}_$L ${c}_${L}_y 0 ${L}f"
        done
    done
    echo ".ic$ics"
    [ -n "${TRACE:-}" ] && for c in $cells; do [ -n "${MISS[$c]:-}" ] || echo "$c ${SEQ[$c]}"; done > $w/seq.txt
    echo ".control"
    echo "tran $tstep $((maxN*T))n"
    # TRACE=1: each cell's gate-supply current (5 fF copy first) at every time step, for bench/mi.py
    [ -n "${TRACE:-}" ] && echo "wrdata trace.txt $(for c in $cells; do [ -n "${MISS[$c]:-}" ] || for L in $LOADS; do echo -n "i(VG${c}_$L) "; done; done)"
    for c in $cells; do
        [ -n "${MISS[$c]:-}" ] && continue
        seq=(${SEQ[$c]}); N=${#seq[@]}
        for L in $LOADS; do
            for ((k=1;k<=N;k++)); do
                echo "meas tran g${c}_${L}_$k find v(eg${c}_$L) at=$((k*T))n"
                echo "meas tran d${c}_${L}_$k find v(ed${c}_$L) at=$((k*T))n"
            done
            for ((k=1;k<N;k++)); do
                echo "meas tran y${c}_${L}_$k find v(${c}_${L}_y) at=$(((k+1)*T*1000-100))p"
            done
        done
    done
    echo "quit"; echo ".endc"; echo ".end"
    } > $w/kit_energy.cir
done
# one session per frequency, JOBS at once (default 1)
declare -A SECS VAR
if [ -n "$(echo ${!NIN[@]})" ]; then
    for T in $PERIODS; do echo $d/f$T; done \
        | xargs -r -P ${JOBS:-1} -I{} bash -c "cd {} && source $top/bench/spice_retry.sh && spice_retry kit_energy.cir"
    for T in $PERIODS; do SECS[$T]=$(cat $d/f$T/secs 2>/dev/null); VAR[$T]=$(cat $d/f$T/variant 2>/dev/null); done
fi

# --- tables
source $top/bench/meas.sh   # m, mload, stats, mhz
tsv=$top/build/reports/kit_energy.tsv; md=$top/build/reports/kit_energy.md
[ $# -gt 0 ] && { tsv=$d/kit_energy.tsv; md=$d/kit_energy.md; }
printf 'gate\tload_fF\tfreq_MHz\tkind\tcode\tenergy_fJ\n' > $tsv
printf 'cell\tmissing\twrong\tpairs\tproblems\n' > $d/cells.tsv
num() { [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
# stats of FILE, '-' for each figure when one of its values is not a number
fstats() { if grep -qvE '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$' $2; then echo "- - - - -"; else stats $1 < $2; fi; }
# what the bench could not get, and periods with a wrong Y: counted, the first named
miss() { missing=$((missing + 1)); bad+=" $*;"; }
wrongc() { wrong=$((wrong + 1)); bad+=" $*;"; }
summary=
for c in $cells; do
    if [ -n "${MISS[$c]:-}" ]; then printf 'sky130_fd_sc_hd__%s\t-\t-\t-\t%s\n' $c "${MISS[$c]}" >> $d/cells.tsv; continue; fi
    seq=(${SEQ[$c]}); N=${#seq[@]}; n=${NIN[$c]}; bad=; line1=; missing=0; wrong=0
    Y=(); for ((k=0;k<(1<<n);k++)); do Y[k]=$(yof $c $k); done
    for T in $PERIODS; do
        f=$(mhz $T); cd $d/f$T
        mload
        grep -qi "^g${c}_5_1 *=" ngspice.log || { miss "T=$T ns: ngspice produced no measurements (build/kit_energy/f$T/ngspice.log)"; cd $d; continue; }
        for L in $LOADS; do
            : > all_g; : > all_t; : > chg_g; : > chg_t
            for ((k=1;k<N;k++)); do
                g0=$(m g${c}_${L}_$k); g1=$(m g${c}_${L}_$((k+1))); d0=$(m d${c}_${L}_$k); d1=$(m d${c}_${L}_$((k+1))); y=$(m y${c}_${L}_$k)
                if num "$g0" && num "$g1" && num "$d0" && num "$d1" && num "$y"; then
                    g=$(awk -v a=$g0 -v b=$g1 'BEGIN{printf "%.9e", (b-a)*1e-12}'); dr=$(awk -v a=$d0 -v b=$d1 'BEGIN{printf "%.9e", (b-a)*1e-12}')
                    want=${Y[${seq[k]}]}
                    awk -v y=$y -v w=$want -v v=$VDD 'BEGIN{exit !(w ? y >= 0.9*v : y <= 0.1*v)}' \
                        || wrongc "T=$T ns $L fF code $(label ${seq[k]} $n): Y=$y V, Liberty $want"
                    read eg et < <(awk -v g=$g -v d=$dr 'BEGIN{printf "%.4f %.4f\n", g*1e15, (g+d)*1e15}')
                else miss "T=$T ns $L fF period $k: no measurement"; eg=-; et=-; fi
                pr="$(label ${seq[k-1]} $n)>$(label ${seq[k]} $n)"
                printf '%s\t%s\t%s\tpair\t%s\t%s\n%s\t%s\t%s\tpair_drv\t%s\t%s\n' sky130_fd_sc_hd__$c $L $f $pr $eg sky130_fd_sc_hd__$c $L $f $pr $et >> $tsv
                echo $eg >> all_g; echo $et >> all_t
                [ ${seq[k-1]} = ${seq[k]} ] || { echo $eg >> chg_g; echo $et >> chg_t; }
            done
            for set in all:all_g:pair:gate all:all_t:pair_drv:gate+drivers chg:chg_g:change:gate chg:chg_t:change_drv:gate+drivers; do
                IFS=: read -r which file kind sup <<< "$set"
                read mn mx mean ned nsd < <(fstats 4 $file) || { miss "T=$T ns $L fF: no $kind energies"; continue; }
                for s in min:$mn max:$mx mean:$mean NED:$ned NSD:$nsd; do
                    printf '%s\t%s\t%s\t%s_stat\t%s\t%s\n' sky130_fd_sc_hd__$c $L $f $kind ${s%%:*} ${s#*:} >> $tsv; done
                summary+="| sky130_fd_sc_hd__$c | $L | $f | $sup | $([ $which = all ] && echo "all pairs" || echo "changing pairs") ($(wc -l < $file)) | $mn | $mx | $mean | $ned | $nsd |"$'\n'
                [ $T = 40 ] && [ $L = 5 ] && [ $kind = change ] && line1=" at 25 MHz 5 fF, gate supply over changing pairs: mean $mean fJ, NED $ned, NSD $nsd"
            done
        done
        cd $d
    done
    bad=${bad# }; bad=${bad%;}; printf 'sky130_fd_sc_hd__%s\t%s\t%s\t%s\t%s\n' $c $missing $wrong $((N-1)) "${bad:-none}" | cut -c1-600 >> $d/cells.tsv
    echo "kit_energy: sky130_fd_sc_hd__$c: loads $LOADS fF, $(for T in $PERIODS; do echo -n "$(mhz $T) "; done)MHz;$line1"
done
secs=$(( $(date +%s) - t_start ))
{
echo "# sky130_fd_sc_hd reference: energy per input transition from a 1.8 V DC supply (tt, 25 C)"
echo
echo "Made by \`bench/kit_energy.sh${*:+ $*}\` on $(date -u '+%Y-%m-%d %H:%M UTC') (repo at $(git -C $top rev-parse --short HEAD 2>/dev/null))."
echo "Run time ${secs} s; ngspice sessions (one core): 1 MHz ${SECS[1000]:-} s, 25 MHz ${SECS[40]:-} s; setting of the kept"
echo "run (bench/spice_retry.sh reruns a session stopped by \"Timestep too small\"): 1 MHz ${VAR[1000]:-}, 25 MHz ${VAR[40]:-}."
echo
echo "Kit cells Magic-extracted from the kit GDS with parasitic C (\`ext2spice cthresh 0\`), for measurement"
echo "only. Each input from an ideal PWL source (100 ps edges) through a kit \`inv_1\` (extracted the same"
echo "way) on the copy's own driver supply; Y loaded by 5 fF, and in a second copy with its own drivers and"
echo "supplies, 10 fF. Input codes follow a de Bruijn sequence B(2^n,2) plus its first code, one code per"
echo "period T = 1/f, so each ordered pair of codes (k-1, k) is one period, the change at its start. Energy"
echo "of a pair = integral of the supply power over that period (ideal integrators in the deck, read at the period"
echo "boundaries): gate = the cell's VPWR (VPB tied to it),"
echo "gate+drivers = that plus the inverters' supply. \"all pairs\" includes the pairs that repeat a code"
echo "(no change: leakage only); \"changing pairs\" leaves them out. NED = (max-min)/max, NSD = sigma/mean"
echo "(population sigma). A driver's share can be slightly negative in a period (its input edge couples"
echo "charge back into its supply). Time step T/$STEPS. Y checked against the Liberty function 100 ps before"
echo "each period ends."
echo
echo "| cell | load (fF) | f (MHz) | supply | over | min (fJ) | max (fJ) | mean (fJ) | NED | NSD |"
echo "|---|---|---|---|---|---|---|---|---|---|"
echo -n "$summary"
echo
echo "Every pair is in \`${tsv#$top/}\`: columns gate, load_fF, freq_MHz, kind, code,"
echo "energy_fJ. kind pair (gate supply) / pair_drv (gate+drivers): code is from>to, the input bits in the"
echo "kit's port order, energy in fJ; pair_stat, pair_drv_stat (all pairs), change_stat, change_drv_stat"
echo "(changing pairs): code is min, max, mean (fJ) or NED, NSD (ratios)."
} > $md
echo "kit_energy: run time ${secs} s, ${md#$top/}, ${tsv#$top/}"
$top/tests/judge.sh kit_energy $d/cells.tsv -s "$(for c in $cells; do echo -n "sky130_fd_sc_hd__$c "; done)" 'missing==0' 'wrong==0'
exit 0
