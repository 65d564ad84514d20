#!/bin/bash
# Drive of the 2N-2N2P buffers (issue 13): the largest equal load on X and X_N for which each
# hp12t__adbuf_* keeps >= 95% of the PC amplitude on its high rail at mid-hold, at ss (1.6 V,
# 100 C), T = 40 ns (the bench frequency), in the four-phase setting of bench/phase.sh: ideal
# dual-rail input on PC3 (alternating code 1/0 every cycle, so each rail flips) into a real
# hp12t__adbuf_1 driver on PC0, then the buffer under test on PC1. The load is swept in one
# ngspice session (one circuit per load, each with its own driver): 5 fF to 1280 fF in steps of
# 2^(1/2); a buffer still above 95% at the last load is reported as '>= 1280'. Reported beside each load: the fan-out it stands for, (load - 20 fF wire) / the
# Liberty input capacitance of an adbuf_1 input at ss.
# Writes build/reports/drive.md (make reports copies it; bench/datasheets.tcl quotes it) and
# drive.tsv in its run folder: per buffer the swing at the smallest load, which tests/judge.sh
# holds to 95% (one PASS/FAIL line per buffer), the largest load beside it. A load without a
# figure is '-', and so is the largest load when one before it has none.
# Usage: bench/drive.sh
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
SWING=95   # % of the PC amplitude on the high rail at mid-hold (README "Where things are": drive)
top=$PWD; d=$top/build/bench/drive; rm -rf $d; mkdir -p $d $top/build/reports; cd $d
$top/bench/spiceinit.sh
vpc=1.6; temp=100; T=40
bufs=$(awk '$1 == "module" && $2 ~ /^hp12t__adbuf_[0-9]$/ {print substr($2, 8)}' $top/views/hp12t.v)
loads=$(awk 'BEGIN{for (c = 5; c <= 1281; c *= sqrt(2)) printf "%.1f ", c}')
cin=$(awk '/^    cell \(/ {on = ($0 ~ /hp12t__adbuf_1\)/)} on && /pin \(A\)/ {p = 1} on && p && /capacitance :/ {gsub(/;/, ""); print $3; exit}' \
    $top/views/lib/hp12t_ss_100C_1v60.lib)
{
echo "* 2N-2N2P buffer drive, ss"
echo ".lib $SPICELIB ss"
for b in adbuf_1 $bufs; do echo ".include $top/build/ext/hp12t__$b.pex.spice"; done | sort -u
echo ".temp $temp"
echo ".option gmin=1e-15"
for k in 0 1 2 3; do echo "VPC$k pc$k 0 PULSE(0 $vpc $((k*T/4))n $((T/4))n $((T/4))n $((T/4))n ${T}n)"; done
echo "VPWR vpwr 0 $vpc"
echo "Vsq sq 0 PULSE(0 1 $((T*6/10))n 0.1n 0.1n $((T - 1))n $((2*T))n)"
echo "Bi i 0 V = v(pc3) * v(sq)"
echo "Bin in 0 V = v(pc3) * (1 - v(sq))"
for b in $bufs; do
    j=0
    for c in $loads; do
        j=$((j+1))
        echo "Xd_${b}_$j i in pc0 a_${b}_$j an_${b}_$j 0 vpwr vpwr 0 hp12t__adbuf_1"
        echo "X_${b}_$j a_${b}_$j an_${b}_$j pc1 x_${b}_$j xn_${b}_$j 0 vpwr vpwr 0 hp12t__$b"
        echo "Cx_${b}_$j x_${b}_$j 0 ${c}f"
        echo "Cxn_${b}_$j xn_${b}_$j 0 ${c}f"
    done
done
echo ".control"
echo "tran 20p $((6*T))n"
# mid-hold of PC1 in cycles 3, 4 and 5: X high in one, X_N in the next
for b in $bufs; do j=0; for c in $loads; do j=$((j+1)); for cyc in 3 4 5; do
    echo "meas tran h_${b}_${j}_$cyc find v(x_${b}_$j) at=$((cyc*T + 5*T/8))n"
    echo "meas tran hn_${b}_${j}_$cyc find v(xn_${b}_$j) at=$((cyc*T + 5*T/8))n"
done; done; done
echo "quit"
echo ".endc"
echo ".end"
} > drive.cir
t0=$(date +%s); ngspice -b drive.cir > ngspice.log 2>&1; secs=$(( $(date +%s) - t0 ))
source $top/bench/meas.sh; mload
rows=; lines=
num='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
last=$(echo $loads | awk '{print $NF}')
printf 'cell\tload_fF\tswing_pct\tlargest_fF\tfanout\n' > drive.tsv
for b in $bufs; do
    j=0; best=; stop=; first=; row="| hp12t__$b |"
    for c in $loads; do
        j=$((j+1)); sw=9
        for cyc in 3 4 5; do
            h=$(m h_${b}_${j}_$cyc); hn=$(m hn_${b}_${j}_$cyc)
            [[ $h =~ $num && $hn =~ $num ]] || { sw=; break; }
            sw=$(awk -v s=$sw -v a=$h -v b=$hn 'BEGIN{m = a > b ? a : b; print (m < s ? m : s)}')
        done
        pct=-; [ -n "$sw" ] && pct=$(awk -v s=$sw -v v=$vpc 'BEGIN{printf "%.1f", 100*s/v}')
        row+=" $pct |"; first=${first:-$pct}
        # the largest load up to the first below SWING; unknown past a load without a figure
        [ -z "$stop" ] || continue
        if [ $pct = - ]; then best=-; stop=1
        elif awk -v p=$pct -v l=$SWING 'BEGIN{exit !(p >= l)}'; then best=$c; else stop=1; fi
    done
    fo=$(awk -v c=${best:-0} -v i=${cin:-0} 'BEGIN{if (i > 0 && c > 20) printf "%.0f", (c - 20) / (i * 1000); else print "-"}')
    rows+="$row"$'\n'
    ge=; [ "$best" = "$last" ] && ge=">= "
    lines+="| hp12t__$b | ${ge}${best:-below 5} | $ge$fo |"$'\n'
    printf 'hp12t__%s\t%s\t%s\t%s\t%s\n' $b ${loads%% *} $first "${ge}${best:-below 5}" "$ge$fo" >> drive.tsv
done
$top/tests/judge.sh drive drive.tsv -s "$(printf 'hp12t__%s ' $bufs)" "swing_pct>=$SWING"
hdr="| buffer |"; sep="|---|"; for c in $loads; do hdr+=" $c fF |"; sep+="---|"; done
{
echo "# 2N-2N2P buffer drive at ss (1.6 V, 100 C, T = $T ns)"
echo
echo "Made by \`bench/drive.sh\` (\`make reports\`) on $(date -u '+%Y-%m-%d') on the extracted netlists; ngspice $secs s."
echo "Equal loads on X and X_N; input from a real adbuf_1 on PC0 (ideal dual-rail source on PC3),"
echo "the code alternating each cycle. Swing = the lowest high rail at PC1's mid-hold over three"
echo "cycles (X high, X_N high, X high), in % of the PC amplitude."
echo
echo "| buffer | largest load with >= 95% swing (fF, X and X_N each) | fan-out of adbuf inputs beside 20 fF of wire |"
echo "|---|---|---|"
echo -n "$lines"
echo
echo "adbuf input capacitance at ss (Liberty, pin A): ${cin:-?} pF."
echo
echo "$hdr"
echo "$sep"
echo -n "$rows"
} > $top/build/reports/drive.md
