# Test arrays of hp12t cells in Magic (sourced by tcl/drc_arrays.tcl, tests/tap_continuity.tcl).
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

# tb_<cell>: tap | cell | tap.  ab_<cell>: cell | tap | cell | cell mirrored in X | tap | cell,
# the two abutting, and one at each end of the row as at the end of a block's row; in the
# row flipped in Y above it (sharing the VPWR rail) the end cells are mirrored, so each of the
# cell's side edges sits once at a row end with nothing beyond it.
proc build_test_arrays {cell} {
    set tap hp12t__tap_1
    load $cell
    build_array tb_$cell [list [list 0 [list [list $tap 0] [list $cell 0] [list $tap 0]]]]
    set rows {}
    foreach flipy {0 1} {
        lappend rows [list $flipy [list [list $cell $flipy] [list $tap 0] [list $cell 0] [list $cell 1] [list $tap 0] [list $cell [expr {!$flipy}]]]]
    }
    build_array ab_$cell $rows
}

# mix: every cell of `cells` in pairs that abut (the second mirrored in X) between taps; the
# flipped row above holds the same pairs in swapped order, so the taps stay in columns.
proc build_mix_array {cells} {
    set tap hp12t__tap_1
    foreach c $cells { load $c }
    set rows {}
    foreach flipy {0 1} {
        set items [list [list $tap 0]]
        foreach {a b} $cells {
            set pair [expr {$b eq "" ? [list $a] : ($flipy ? [list $b $a] : [list $a $b])}]
            lappend items [list [lindex $pair 0] 0]
            if {[llength $pair] == 2} { lappend items [list [lindex $pair 1] 1] }
            lappend items [list $tap 0]
        }
        lappend rows [list $flipy $items]
    }
    build_array mix $rows
}
