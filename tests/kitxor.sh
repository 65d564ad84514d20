#!/bin/bash
# No cell equals a kit cell: KLayout XOR against all of sky130_fd_sc_hd (tests/kitxor.py).
klayout -b -r tests/kitxor.py -rd kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
    -rd gds=$PWD/build/gds -rd cells="$*" 2>&1 | grep -E '^(PASS|FAIL)' || echo "FAIL kitxor: KLayout run failed"
