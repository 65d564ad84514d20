# Magic batch: for each cell in $CELLS build two test arrays from build/mag and count
# drc(full) errors on each. Arrays:
#   tb_<cell>  tap | cell | tap                               (one row)
#   ab_<cell>  tap | cell | cell mirrored in X | tap, and the same row flipped in Y
#              above it, sharing the VPWR rail
# Prints "magic_drc <array> <n>". (tests/klayout_arrays.py builds the same arrays from
# the GDS for the KLayout deck: the .mag files do not keep the implant mask hints.)
source [file join [file dirname [info script]] hp12t.tcl]

proc place {cell x y flipx flipy} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    if {$flipx} { sideways }
    if {$flipy} { upsidedown }
    select clear
}

proc cell_width {cell} {
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# row: list of {cell flipx}; rows start at y with optional Y flip
proc build_array {name rows} {
    cellname create $name
    load $name
    set y 0
    foreach row $rows {
        lassign $row flipy items
        set x 0
        foreach it $items {
            lassign $it cell flipx
            place $cell $x $y $flipx $flipy
            set x [expr {$x + [cell_width $cell]}]
        }
        set y [expr {$y + [hp12t::T cell_h]}]
    }
}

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
set tap hp12t__tap_1
foreach cell $::env(CELLS) {
    load $cell
    set row [list [list $tap 0] [list $cell 0] [list $cell 1] [list $tap 0]]
    build_array tb_$cell [list [list 0 [list [list $tap 0] [list $cell 0] [list $tap 0]]]]
    build_array ab_$cell [list [list 0 $row] [list 1 $row]]
    foreach a [list tb_$cell ab_$cell] {
        puts "magic_drc $a [count_drc $a]"
    }
}
quit -noprompt
