#!/bin/bash
# PC frequency sweep, 100 kHz to 100 MHz (ten points, about three a decade), tt, 1.8 V, 25 C:
# the energy per PC cycle of adbuf_1, adand2_1 and adxor2_1 and of the leak-resistant adbuf_sec_1
# and adand2_sec_1 (bench/energy.sh: extracted netlists, real adbuf drivers, _sec gates fed by
# adbuf_sec_1 with their DC pulses, every code and ordered code pair, 5 and 10 fF on X and X_N), and beside
# them the kit's nand2_1 and xor2_1 from a DC supply (bench/kit_energy.sh), with every session's
# supply current kept at each time step for the mutual information (bench/leakage_report.py).
# Also the latch pfet's on-resistance R (pfet_01v8 W = 0.84 L = 0.15 um, |Vgs| = 1.8 V,
# |Vds| = 50 mV) for the paper's E = xi (RC/T) C V^2. The full adder is not here: no cell yet.
# Then bench/sweep_report.py fits and plots (reports/sweep.md) and bench/leakage_report.py
# (reports/leakage.md). Usage: bench/sweep.sh (JOBS=N sessions at once, default all cores).
# Output: build/sweep/{gates,kit}/ (energy.tsv, per-session trace.txt and seq.txt), build/sweep/rpfet.txt.
. "$(dirname "$0")/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
set -eu
top=$PWD
out=$top/build/sweep
PERIODS="10000 4640 2150 1000 464 215 100 46 22 10"   # ns
JOBS=${JOBS:-$(OMP_NUM_THREADS= nproc)}   # nproc alone honours OMP_NUM_THREADS
command -v ngspice >/dev/null || { echo "sweep: ngspice not found" >&2; exit 2; }
rm -rf $out; mkdir -p $out
t0=$(date +%s)
ENERGY_DIR=$out/gates PERIODS="$PERIODS" TRACE=1 JOBS=$JOBS bench/energy.sh adbuf_1 adand2_1 adxor2_1 adbuf_sec_1 adand2_sec_1
KIT_DIR=$out/kit PERIODS="$PERIODS" TRACE=1 JOBS=$JOBS bench/kit_energy.sh nand2_1 xor2_1
cd $out
cat > rpfet.cir <<END
* latch pfet on-resistance, tt, 25 C
.lib $SPICELIB tt
.temp 25
Vs s 0 1.8
Vd d 0 1.75
XM d 0 s s sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.control
op
print 0.05 / abs(i(Vd))
quit
.endc
.end
END
ngspice -b rpfet.cir 2>&1 | awk '/0.05 \/ abs/ {print $NF}' > rpfet.txt
[ -s rpfet.txt ] || { echo "sweep: pfet on-resistance not measured (build/sweep/rpfet.cir)" >&2; exit 1; }
echo "sweep: $(( $(date +%s) - t0 )) s with JOBS=$JOBS, R(pfet) = $(cat rpfet.txt) ohm" | tee secs.txt
