# Magic batch entry: build one cell. Environment: CELL (name), OUT (build dir), SRC (cell source).
source [file join [file dirname [info script]] hp12t.tcl]
if {[catch {
    source $::env(SRC)
    hp12t::cell_end $::env(OUT)
} err]} {
    puts stderr "ERROR building $::env(CELL): $err"
    exit 1
}
quit -noprompt
