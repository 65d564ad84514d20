#!/bin/bash
# The committed library CDL (or a damaged copy of it) equals the cells' hand-written CDL joined.
# Usage: tests/cdl.sh COMMITTED JOINED -> one PASS/FAIL line
if [ -f "$1" ] && cmp -s "$1" "$2"; then echo "PASS cdl views/hp12t.cdl: $1 equals the cells' CDL joined"
else echo "FAIL cdl views/hp12t.cdl: $1 differs from the cells' CDL joined in $2 (make views)"; fi
