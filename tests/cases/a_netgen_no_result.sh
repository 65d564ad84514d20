#!/bin/bash
# A netgen for tests/suite_faults.sh (linked as "netgen" first on PATH): runs the real one,
# $REAL_NETGEN, and leaves the "Final result:" line out of its log (the rest as written).
# the real tool must be another file: this one calling itself would fork without end
[ -x "${REAL_NETGEN:-}" ] && [ "$(realpath "$REAL_NETGEN")" != "$(realpath "$0")" ] || { echo "a_netgen_no_result.sh: REAL_NETGEN is not the real tool" >&2; exit 3; }
"$REAL_NETGEN" "$@" | grep -v '^Final result'
