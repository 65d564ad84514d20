#!/bin/bash
# Write DIR/.spiceinit for an ngspice session of the benches: the kit's spinit (model options)
# and one thread. ngspice runs two OpenMP threads by default and ignores OMP_NUM_THREADS; with
# make running a session per core the extra threads spin against each other (on 2 cores the
# phase bench's CPU time grew tenfold).  Usage: bench/spiceinit.sh [DIR]  (default: .)
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -e
{ cat $KIT/libs.tech/combined/spinit; echo "set num_threads=1"; } > ${1:-.}/.spiceinit
