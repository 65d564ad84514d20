#!/bin/bash
# Static cells on Magic-extracted netlists with parasitics, one ngspice session per corner.
#  - inv_1/2/4, buf_1/2/4 (5 fF each): outputs sampled at the end of every period of tests/cases/static_vectors.txt
#    must equal the Verilog model (views/hp12t.v, run in iverilog) and sit within 10% of a rail;
#    the A->Y/X delay is printed for the datasheet.
#  - conb_1 (tie): HI >= 95% of VDD and LO <= 5% of VDD, each loaded by 1 Mohm to the other rail.
#  - decap_6: capacitance from the current of a 0.1 V / 8 ns supply ramp, at least 3 fF.
# Usage: bench/static.sh tt|ss  -> PASS/FAIL lines
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
corner=${1:-}
kit_corner "$corner" tt ss
case $corner in
    tt) vdd=1.8; temp=25 ;;
    ss) vdd=1.6; temp=100 ;;
esac
half=$(awk -v v=$vdd 'BEGIN{print v/2}')
d=$PWD/build/bench/static_$corner; mkdir -p $d; cd $d
top=$OLDPWD
$top/bench/spiceinit.sh
vec=($(grep -v '^#' $top/tests/cases/static_vectors.txt))
n=${#vec[@]}; T=10

# the inverters and buffers, each with its output pin and 5 fF
SIGS="inv_1 inv_2 inv_4 buf_1 buf_2 buf_4"
opin() { case $1 in inv*) echo Y;; *) echo X;; esac; }
# expected values from the Verilog model
{
echo '`timescale 1ps/1ps'
echo "module tb; reg A; wire HI, LO; integer k; reg [0:$((n-1))] v;"
for c in $SIGS; do echo "wire o_$c; hp12t__$c u_$c (.A(A), .$(opin $c)(o_$c));"; done
echo "hp12t__conb_1 t0 (.HI(HI), .LO(LO));"
echo "initial begin v = $n'b$(tr -d ' ' <<< "${vec[*]}");"
echo "  for (k = 0; k < $n; k = k + 1) begin A = v[k]; #${T}000; \$display(\"exp %0d$(for c in $SIGS; do printf ' %%b'; done)\", k$(for c in $SIGS; do printf ', o_%s' $c; done)); end"
echo "  \$display(\"tie %b %b\", HI, LO); end"
echo "endmodule"
} > tb.v
iverilog -gspecify -o tb.vvp tb.v $top/views/hp12t.v > iverilog.log 2>&1 && vvp -n tb.vvp > exp.txt 2>>iverilog.log \
    || { echo "FAIL static_$corner logic: Verilog model did not run (build/bench/static_$corner/iverilog.log)"; exit 0; }

# build a PWL with 100 ps edges at each period boundary
pwl="0 {${vec[0]}*VDD}"
for ((k=1;k<n;k++)); do pwl+=" $((k*T))n {${vec[k-1]}*VDD} $((k*T)).1n {${vec[k]}*VDD}"; done
{
echo "* static cells, corner $corner"
echo ".lib $SPICELIB $corner"
for c in $SIGS conb_1 decap_6; do echo ".include $top/build/ext/hp12t__$c.pex.spice"; done
echo ".param VDD=$vdd"
echo ".temp $temp"
echo ".option gmin=1e-15"
echo "VPWR vpwr 0 {VDD}"
echo "VA a 0 PWL($pwl)"
for c in $SIGS; do echo "X$c a o_$c 0 vpwr vpwr 0 hp12t__$c"; echo "C$c o_$c 0 5f"; done
echo "Xtie hi lo 0 vpwr vpwr 0 hp12t__conb_1"
echo "Rhi hi 0 1meg"
echo "Rlo lo vpwr 1meg"
echo "VDC vdc 0 PWL(0 {VDD} 20n {VDD} 28n {VDD+0.1})"
echo "Xdc 0 vdc vdc 0 hp12t__decap_6"
echo ".control"
echo "tran 10p $((n*T))n"
for ((k=0;k<n;k++)); do t=$(( (k+1)*T - 1 )); for c in $SIGS; do echo "meas tran o_${c}_$k find v(o_$c) at=${t}n"; done; done
echo "meas tran hi find v(hi) at=$((n*T-1))n"
echo "meas tran lo find v(lo) at=$((n*T-1))n"
echo "meas tran ileak avg i(VDC) from=15n to=19.9n"
echo "meas tran iramp avg i(VDC) from=22n to=27.9n"
for c in $SIGS; do echo "meas tran tpd_$c trig v(a) val=$half rise=1 targ v(o_$c) val=$half $(case $c in inv*) echo fall;; *) echo rise;; esac)=1"; done
echo "quit"
echo ".endc"
echo ".end"
} > static.cir
ngspice -b static.cir > ngspice.log 2>&1
source $top/bench/meas.sh
[ -n "$(m hi)" ] || { echo "FAIL static_$corner logic: ngspice produced no measurements (build/bench/static_$corner/ngspice.log)"; exit 0; }
bad=
for ((k=0;k<n;k++)); do
    exp=($(grep "^exp $k " exp.txt)); i=2
    for c in $SIGS; do
        e=${exp[$i]}; i=$((i + 1)); v=$(m o_${c}_$k)
        ok=$(awk -v v=$v -v e=$e -v d=$vdd 'BEGIN{print (e==1 ? v>=0.9*d : v<=0.1*d)}')
        [ "$ok" = 1 ] || bad+=" $c[$k]=$v(want $e)"
    done
done
[ -z "$bad" ] && echo "PASS static_$corner logic: ${SIGS// /,} match the Verilog model on $n vectors (5 fF each); tpd$(for c in $SIGS; do printf ' %s %s s' $c $(m tpd_$c); done)" \
              || echo "FAIL static_$corner logic: inverters/buffers differ from the Verilog model:$bad"
# at tt the Verilog specify delays must be within 10% of the re-simulated ones
if [ $corner = tt ]; then
    for c in $SIGS; do
        set -- $c A $(opin $c) tpd_$c
        spec=$(awk -v m="hp12t__$1" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n "s/.*($2 => $3) = (\([0-9]*\),.*/\1/p")
        sim=$(m $4)
        awk -v s="$spec" -v m="$sim" 'BEGIN{exit !(s>0 && m>0 && (s*1e-12-m)/m <= 0.1 && (m-s*1e-12)/m <= 0.1)}' \
            && echo "PASS static_tt_specify hp12t__$1 $2->$3 ${spec} ps vs simulated $sim s (within 10%)" \
            || echo "FAIL static_tt_specify hp12t__$1 $2->$3 '${spec}' ps vs simulated $sim s (over 10%)"
    done
fi
read -r _ thi tlo < <(grep '^tie' exp.txt)
hi=$(m hi); lo=$(m lo)
awk -v h=$hi -v l=$lo -v d=$vdd 'BEGIN{exit !(h>=0.95*d && l<=0.05*d)}' && [ "$thi$tlo" = 10 ] \
    && echo "PASS static_$corner hp12t__conb_1 HI=$hi V LO=$lo V under 1 Mohm loads (>=95%/<=5% of $vdd V)" \
    || echo "FAIL static_$corner hp12t__conb_1 HI=$hi LO=$lo (model $thi$tlo)"
c=$(awk -v a=$(m iramp) -v b=$(m ileak) 'BEGIN{printf "%.2f", -(a-b)*8e-9/0.1*1e15}')
awk -v c=$c 'BEGIN{exit !(c>=3)}' && echo "PASS static_$corner hp12t__decap_6 C=$c fF (>= 3 fF)" \
    || echo "FAIL static_$corner hp12t__decap_6 C=$c fF (< 3 fF)"
