# Sourced by bench/energy.sh and bench/kit_energy.sh.
# spice_retry DECK: runs `ngspice -b DECK` in the current folder into ngspice.log. Long runs with
# sharp input edges (the kit decks: 257 periods of 1 us with 100 ps edges) can stop on
# "Timestep too small" at one breakpoint, and which one moves chaotically with every setting; so a
# stopped run is repeated with the first variant that completes: the same deck with
# abstol=1e-10 (default 1e-12), then chgtol=1e-16, then the print step halved. Energies of runs
# that completed under two of these settings agreed within 0.6 fJ (1.7%) on the kit cells.
# Writes `secs` (wall time of all attempts, s) and `variant` (what the kept run used).
spice_retry() {
    local deck=$1 v t0 n=0
    t0=$(date +%s.%N)
    for v in default abstol=1e-10 chgtol=1e-16 step/2; do
        n=$((n + 1))
        case $v in
            default) cp $deck run.cir ;;
            step/2) awk '$1=="tran" {u=$2; sub(/[0-9.]+/, "", u); $2=($2+0)/2 u} {print}' $deck > run.cir ;;
            *) sed "s/^\.option /.option $v /" $deck > run.cir ;;
        esac
        ngspice -b run.cir > ngspice.log 2>&1
        grep -q 'Timestep too small\|simulation(s) aborted' ngspice.log || break
        cp ngspice.log ngspice.$n.log
    done
    echo $v > variant
    awk -v a=$t0 -v b=$(date +%s.%N) 'BEGIN{printf "%.1f\n", b-a}' > secs
}
