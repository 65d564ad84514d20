#!/bin/bash
# The committed LEF equals the regenerated one (Magic prints 3 decimals; text must match).
# Usage: tests/lef_compare.sh COMMITTED REGENERATED
c=$1; r=$2; n=$(basename "$c" .lef)
if [ ! -f "$c" ]; then echo "FAIL lef $n: $c is not committed"; exit 0; fi
if [ ! -f "$r" ]; then echo "FAIL lef $n: $r was not regenerated"; exit 0; fi
if d=$(diff "$c" "$r"); then echo "PASS lef $n"
else echo "FAIL lef $n: $(grep -c '^[<>]' <<< "$d") lines differ, first: $(grep -m1 '^[<>]' <<< "$d" | tr -s ' ')"; fi
