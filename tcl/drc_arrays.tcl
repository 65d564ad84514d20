# Magic batch: for each cell in $CELLS (found in $OUT) build the test arrays of
# tcl/arrays.tcl and count drc(full) errors, printing "magic_drc <array> <n>";
# with $MIX set, the one array "mix" of all the cells it lists instead.
# (tests/klayout_arrays.py builds the same arrays from the GDS for the KLayout deck: the
# .mag files do not keep the implant mask hints.)
source [file join [file dirname [info script]] arrays.tcl]

proc count_drc {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] { incr n [llength $boxes] }
    return $n
}

scalegrid 1 2
units internal
snap internal
cd $::env(OUT)
if {[info exists ::env(MIX)]} {
    build_mix_array $::env(MIX)
    puts "magic_drc mix [count_drc mix]"
} else {
    foreach cell $::env(CELLS) {
        build_test_arrays $cell
        foreach a [list tb_$cell ab_$cell] {
            puts "magic_drc $a [count_drc $a]"
        }
    }
}
quit -noprompt
