#!/bin/bash
# No cell equals a kit cell: KLayout XOR against all of sky130_fd_sc_hd (tests/kitxor.py).
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
klayout -b -r tests/kitxor.py -rd kit=$KIT_HD/gds/sky130_fd_sc_hd.gds \
    -rd gds=$PWD/build/gds -rd cells="$*" 2>&1 | grep -E '^(PASS|FAIL)' || echo "FAIL kitxor: KLayout run failed"
