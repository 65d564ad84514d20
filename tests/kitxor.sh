#!/bin/bash
# No cell equals a kit cell: KLayout XOR against all of sky130_fd_sc_hd (tests/kitxor.py, which
# writes its table build/kitxor/kitxor.tsv and hands it to tests/judge.sh).
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
out=$PWD/build/kitxor; mkdir -p $out; rm -f $out/kitxor.tsv
klayout -b -r tests/kitxor.py -rd kit=$KIT_HD/gds/sky130_fd_sc_hd.gds \
    -rd gds=$PWD/build/gds -rd cells="$*" -rd out=$out > $out/klayout.log 2>&1
# KLayout stopped before its verdicts: the judge on what it left (no table: a FAIL per cell)
grep -E '^(PASS|FAIL)' $out/klayout.log || tests/judge.sh kitxor $out/kitxor.tsv -s "$*" 'min_ratio>=limit' 'kit_cells>=1'
