#!/bin/bash
# A KLayout for tests/suite_faults.sh (linked as "klayout" first on PATH): runs the real one,
# $REAL_KLAYOUT, then cuts the DRC report it was asked to write after the list of rules, as a
# run stopped while writing leaves it (the rules are there, the items and the end are not).
# the real tool must be another file: this one calling itself would fork without end
[ -x "${REAL_KLAYOUT:-}" ] && [ "$(realpath "$REAL_KLAYOUT")" != "$(realpath "$0")" ] || { echo "a_klayout_cut_report.sh: REAL_KLAYOUT is not the real tool" >&2; exit 3; }
"$REAL_KLAYOUT" "$@"; rc=$?
for a; do case $a in report=*) sed -i '/^ <\/categories>/q' "${a#report=}";; esac; done
exit $rc
