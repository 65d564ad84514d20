#!/bin/bash
# Static cells on Magic-extracted netlists with parasitics, one ngspice session per corner.
#  - inv_1/2/4, buf_1/2/4 (5 fF each): outputs sampled at the end of every period of tests/cases/static_vectors.txt
#    must equal the Verilog model (views/hp12t.v, run in iverilog) and sit within 10% of a rail;
#    the A->Y/X delay is printed for the datasheet, and at tt held to the model's specify delay.
#  - conb_1 (tie): HI >= 95% of VDD and LO <= 5% of VDD, each loaded by 1 Mohm to the other rail.
#  - decap_6: capacitance from the current of a 0.1 V / 8 ns supply ramp, at least 3 fF.
# The figures go to tables in the run folder (logic.tsv, specify.tsv at tt, conb.tsv, decap.tsv),
# a measurement ngspice did not write as '-'; tests/judge.sh prints the PASS/FAIL lines.
# Usage: bench/static.sh tt|ss [DIR]  (default folder build/bench/static_<corner>; with DIR, judge the
#        ngspice.log already in DIR, e.g. a planted case's damaged copy, instead of simulating)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -u
# the limits of this bench (README "What make check runs": static cells against the Verilog
# model, tie levels under load, decap capacitance; the values are this header's)
RAIL=0.10           # a logic output within 10% of VDD of the model's rail
TIE_HI=0.95         # conb_1 HI at least 95% of VDD, LO at most 5%, under 1 Mohm
TIE_LO=0.05
DECAP_MIN=3         # decap_6 at least 3 fF
SPEC_TOL=0.10       # at tt the specify delay of views/hp12t.v (taken from this bench) within 10%
corner=${1:-}
kit_corner "$corner" tt ss
case $corner in
    tt) vdd=1.8; temp=25 ;;
    ss) vdd=1.6; temp=100 ;;
esac
half=$(awk -v v=$vdd 'BEGIN{print v/2}')
top=$PWD
d=$(realpath -m ${2:-$top/build/bench/static_$corner}); mkdir -p $d; cd $d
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
rm -f exp.txt
iverilog -gspecify -o tb.vvp tb.v $top/views/hp12t.v > iverilog.log 2>&1 && vvp -n tb.vvp > exp.txt 2>>iverilog.log \
    || echo "static.sh: the Verilog model did not run ($d/iverilog.log)"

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
[ -n "${2:-}" ] || ngspice -b static.cir > ngspice.log 2>&1
source $top/bench/meas.sh; mload
# mval NAME: the measurement, or '-' if ngspice did not write it
mval() { local v=$(m $1); echo ${v:--}; }
num='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
echo "static_$corner tpd (for the datasheet):$(for c in $SIGS; do printf ' %s %s s' $c $(mval tpd_$c); done)"

# logic: one row per output and vector; off_rail_V is the distance from the model's rail ('-' when
# the model or the measurement is not a 0/1 or a number)
for ((k=0;k<n;k++)); do
    exp=($(grep "^exp $k " exp.txt 2>/dev/null)); i=2
    for c in $SIGS; do printf 'logic\t%s\t%s\t%s\t%s\n' $c $k ${exp[$i]:--} $(mval o_${c}_$k); i=$((i + 1)); done
done | awk -F'\t' -v OFS='\t' -v d=$vdd -v num="$num" 'BEGIN {print "subject", "cell", "k", "model", "v_V", "off_rail_V"}
    {print $0, ($5 !~ num || $4 !~ /^[01]$/) ? "-" : ($4 == 1 ? sprintf("%.10g", d - $5) : $5)}' > logic.tsv
$top/tests/judge.sh static_$corner logic.tsv -s logic "off_rail_V<=$(awk -v r=$RAIL -v d=$vdd 'BEGIN{print r*d}')"

# at tt the Verilog specify delays (ps) against the simulated ones (ngspice's, in s: tpd_s)
if [ $corner = tt ]; then
    for c in $SIGS; do
        set -- $c A $(opin $c)
        spec=$(awk -v m="hp12t__$1" '$1 == "module" {on = ($2 == m)} on' $top/views/hp12t.v | sed -n "s/.*($2 => $3) = (\([0-9]*\),.*/\1/p")
        printf 'hp12t__%s\t%s->%s\t%s\t%s\n' $1 $2 $3 $(mval tpd_$1) ${spec:--}
    done | awk -F'\t' -v OFS='\t' -v num="$num" 'BEGIN {print "cell", "arc", "tpd_s", "spec_ps", "sim_ps"}
        {print $0, $3 ~ num ? sprintf("%.7g", $3 * 1e12) : "-"}' > specify.tsv
    $top/tests/judge.sh static_tt_specify specify.tsv -s "$(printf 'hp12t__%s ' $SIGS)" "spec_ps~sim_ps:$SPEC_TOL"
fi

read -r _ thi tlo < <(grep '^tie' exp.txt 2>/dev/null)
printf 'cell\tHI_V\tLO_V\tmodel_HI\tmodel_LO\nhp12t__conb_1\t%s\t%s\t%s\t%s\n' $(mval hi) $(mval lo) ${thi:--} ${tlo:--} > conb.tsv
$top/tests/judge.sh static_$corner conb.tsv -s hp12t__conb_1 "HI_V>=$(awk -v r=$TIE_HI -v d=$vdd 'BEGIN{print r*d}')" \
    "LO_V<=$(awk -v r=$TIE_LO -v d=$vdd 'BEGIN{print r*d}')" model_HI==1 model_LO==0

# decap: C = -(iramp - ileak) * 8 ns / 0.1 V
{ printf 'cell\tC_fF\tiramp_A\tileak_A\n'
  awk -v a=$(mval iramp) -v b=$(mval ileak) -v num="$num" 'BEGIN{printf "hp12t__decap_6\t%s\t%s\t%s\n",
      (a ~ num && b ~ num) ? sprintf("%.2f", -(a-b)*8e-9/0.1*1e15) : "-", a, b}'; } > decap.tsv
$top/tests/judge.sh static_$corner decap.tsv -s hp12t__decap_6 "C_fF>=$DECAP_MIN"
