#!/bin/bash
# Static cells on Magic-extracted netlists with parasitics, one ngspice session per corner.
#  - inv_1, buf_1: outputs sampled at the end of every period of tests/cases/static_vectors.txt
#    must equal the Verilog model (views/hp12t.v, run in iverilog) and sit within 10% of a rail;
#    the A->Y/X delay is printed for the datasheet.
#  - conb_1 (tie): HI >= 95% of VDD and LO <= 5% of VDD, each loaded by 1 Mohm to the other rail.
#  - decap_6: capacitance from the current of a 0.1 V / 8 ns supply ramp, at least 3 fF.
# Usage: bench/static.sh tt|ss  -> PASS/FAIL lines
set -u
corner=$1
case $corner in
    tt) vdd=1.8; temp=25 ;;
    ss) vdd=1.6; temp=100 ;;
    *) echo "FAIL static_$corner: no models for corner '$corner' (tt, ss)"; exit 0 ;;
esac
half=$(awk -v v=$vdd 'BEGIN{print v/2}')
d=$PWD/build/bench/static_$corner; mkdir -p $d; cd $d
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
top=$OLDPWD
vec=($(grep -v '^#' $top/tests/cases/static_vectors.txt))
n=${#vec[@]}; T=10

# expected values from the Verilog model
cat > tb.v <<V
\`timescale 1ps/1ps
module tb; reg A; wire Y, X, HI, LO; integer k; reg [0:$((n-1))] v;
hp12t__inv_1 i0 (.A(A), .Y(Y)); hp12t__buf_1 b0 (.A(A), .X(X)); hp12t__conb_1 t0 (.HI(HI), .LO(LO));
initial begin v = $n'b$(tr -d ' ' <<< "${vec[*]}");
  for (k = 0; k < $n; k = k + 1) begin A = v[k]; #${T}000; \$display("exp %0d %b %b", k, Y, X); end
  \$display("tie %b %b", HI, LO); end
endmodule
V
iverilog -gspecify -o tb.vvp tb.v $top/views/hp12t.v > iverilog.log 2>&1 && vvp -n tb.vvp > exp.txt 2>>iverilog.log \
    || { echo "FAIL static_$corner: Verilog model did not run (build/bench/static_$corner/iverilog.log)"; exit 0; }

# build a PWL with 100 ps edges at each period boundary
pwl="0 {${vec[0]}*VDD}"
for ((k=1;k<n;k++)); do pwl+=" $((k*T))n {${vec[k-1]}*VDD} $((k*T)).1n {${vec[k]}*VDD}"; done
{
echo "* static cells, corner $corner"
echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
for c in inv_1 buf_1 conb_1 decap_6; do echo ".include $top/build/ext/hp12t__$c.pex.spice"; done
echo ".param VDD=$vdd"
echo ".temp $temp"
echo ".option gmin=1e-15"
echo "VPWR vpwr 0 {VDD}"
echo "VA a 0 PWL($pwl)"
echo "Xinv a y 0 vpwr vpwr 0 hp12t__inv_1"
echo "Xbuf a x 0 vpwr vpwr 0 hp12t__buf_1"
echo "Cy y 0 5f"
echo "Cx x 0 5f"
echo "Xtie hi lo 0 vpwr vpwr 0 hp12t__conb_1"
echo "Rhi hi 0 1meg"
echo "Rlo lo vpwr 1meg"
echo "VDC vdc 0 PWL(0 {VDD} 20n {VDD} 28n {VDD+0.1})"
echo "Xdc 0 vdc vdc 0 hp12t__decap_6"
echo ".control"
echo "tran 10p $((n*T))n"
for ((k=0;k<n;k++)); do t=$(( (k+1)*T - 1 )); echo "meas tran y_$k find v(y) at=${t}n"; echo "meas tran x_$k find v(x) at=${t}n"; done
echo "meas tran hi find v(hi) at=$((n*T-1))n"
echo "meas tran lo find v(lo) at=$((n*T-1))n"
echo "meas tran ileak avg i(VDC) from=15n to=19.9n"
echo "meas tran iramp avg i(VDC) from=22n to=27.9n"
echo "meas tran tpd_inv trig v(a) val=$half rise=1 targ v(y) val=$half fall=1"
echo "meas tran tpd_buf trig v(a) val=$half rise=1 targ v(x) val=$half rise=1"
echo "quit"
echo ".endc"
echo ".end"
} > static.cir
ngspice -b static.cir > ngspice.log 2>&1
source $top/bench/meas.sh
[ -n "$(m hi)" ] || { echo "FAIL static_$corner: ngspice produced no measurements (build/bench/static_$corner/ngspice.log)"; exit 0; }
bad=
for ((k=0;k<n;k++)); do
    read -r _ _ ey ex <<< "$(grep "^exp $k " exp.txt)"
    for pair in "y $ey" "x $ex"; do
        set -- $pair; v=$(m ${1}_$k)
        ok=$(awk -v v=$v -v e=$2 -v d=$vdd 'BEGIN{print (e==1 ? v>=0.9*d : v<=0.1*d)}')
        [ "$ok" = 1 ] || bad+=" $1[$k]=$v(want $2)"
    done
done
[ -z "$bad" ] && echo "PASS static_$corner inv_1,buf_1 match the Verilog model on $n vectors; tpd A->Y $(m tpd_inv) s, A->X $(m tpd_buf) s" \
              || echo "FAIL static_$corner inv_1/buf_1 differ from the Verilog model:$bad"
# at tt the Verilog specify delays must be within 10% of the re-simulated ones
if [ $corner = tt ]; then
    for arc in "inv_1 A Y tpd_inv" "buf_1 A X tpd_buf"; do
        set -- $arc
        spec=$(awk -v m="hp12t__$1" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n "s/.*($2 => $3) = (\([0-9]*\),.*/\1/p")
        sim=$(m $4)
        awk -v s="$spec" -v m="$sim" 'BEGIN{exit !(s>0 && m>0 && (s*1e-12-m)/m <= 0.1 && (m-s*1e-12)/m <= 0.1)}' \
            && echo "PASS static_tt specify $1 $2->$3 ${spec} ps vs simulated $sim s (within 10%)" \
            || echo "FAIL static_tt specify $1 $2->$3 '${spec}' ps vs simulated $sim s (over 10%)"
    done
fi
read -r _ thi tlo < <(grep '^tie' exp.txt)
hi=$(m hi); lo=$(m lo)
awk -v h=$hi -v l=$lo -v d=$vdd 'BEGIN{exit !(h>=0.95*d && l<=0.05*d)}' && [ "$thi$tlo" = 10 ] \
    && echo "PASS static_$corner conb_1 HI=$hi V LO=$lo V under 1 Mohm loads (>=95%/<=5% of $vdd V)" \
    || echo "FAIL static_$corner conb_1 HI=$hi LO=$lo (model $thi$tlo)"
c=$(awk -v a=$(m iramp) -v b=$(m ileak) 'BEGIN{printf "%.2f", -(a-b)*8e-9/0.1*1e15}')
awk -v c=$c 'BEGIN{exit !(c>=3)}' && echo "PASS static_$corner decap_6 C=$c fF (>= 3 fF)" \
    || echo "FAIL static_$corner decap_6 C=$c fF (< 3 fF)"
