#!/bin/bash
# Four-phase pipeline test of the Verilog models (tests/pipeline.v) in iverilog -gspecify: one
# PASS/FAIL line from tests/judge.sh on build/pipeline/pipeline.tsv, its figures counted from
# vvp's output: the vectors printed wrong ("cycle" lines), the models' ERROR lines (a DC pulse
# while PC is not low: misclocked) and ended, 1 when the test bench printed its END line (a vvp
# that stopped early, or printed nothing, did not check every vector). Counts are '-' when
# iverilog did not compile it.
d=build/pipeline; mkdir -p $d; t=$d/pipeline.tsv
printf 'test\twrong\tmodel_errors\tended\tnote\n' > $t
if iverilog -gspecify -o $d/pipeline.vvp tests/pipeline.v tests/cases/pipeline_sta.v views/hp12t.v > $d/iverilog.log 2>&1; then
    vvp -n $d/pipeline.vvp > $d/vvp.log 2>&1
    note=$(grep -m1 -E '^(ERROR|cycle)' $d/vvp.log | tr '\t' ' ')
    printf 'tests/pipeline.v\t%s\t%s\t%s\t%s\n' $(grep -c '^cycle ' $d/vvp.log) $(grep -c '^ERROR' $d/vvp.log) \
        $(grep -c '^END pipeline tests/pipeline.v:' $d/vvp.log) "${note:-$d/vvp.log}" >> $t
else
    printf 'tests/pipeline.v\t-\t-\t0\tiverilog -gspecify did not compile views/hp12t.v (%s/iverilog.log)\n' $d >> $t
fi
tests/judge.sh pipeline $t -s tests/pipeline.v wrong==0 model_errors==0 ended==1
