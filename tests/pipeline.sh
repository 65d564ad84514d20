#!/bin/bash
# Four-phase pipeline test of the Verilog models (tests/pipeline.v) in iverilog -gspecify.
d=build/pipeline; mkdir -p $d
if iverilog -gspecify -o $d/pipeline.vvp tests/pipeline.v tests/cases/pipeline_sta.v views/hp12t.v > $d/iverilog.log 2>&1; then
    vvp -n $d/pipeline.vvp > $d/vvp.log
    if grep -q '^ERROR' $d/vvp.log; then echo "FAIL pipeline tests/pipeline.v: $(grep -m1 '^ERROR' $d/vvp.log)"
    else grep -E '^(PASS|FAIL)' $d/vvp.log || echo "FAIL pipeline tests/pipeline.v: no verdict"; fi
else
    echo "FAIL pipeline tests/pipeline.v: iverilog -gspecify did not compile views/hp12t.v (build/pipeline/iverilog.log)"
fi
