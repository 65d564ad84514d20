# OpenROAD pin access of every cell LEF in every orientation a row allows: each cell is
# placed four times, R0 and MY in an N row, MX and R180 in the FS row above, every signal
# pin on a net of its own, and the detailed router's pin access is run over them.
# Environment: CELLS (names), LEFDIR (cell LEFs), OUT (work folder). Run by
# tests/pin_access.sh, one cell at a time: when the router stops on a pin without access
# (DRT-0073) it names that pin in its log and leaves no access points for the others.
# Prints one line per cell and orientation, "pa_row CELL ORIENT SIGNAL_PINS NO_ACCESS PINS",
# PINS the signal pins without an access point; after a stop NO_ACCESS is '-' (nothing was
# measured) and PINS says so (tests/pin_access.sh adds the pins the log names).
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef views/hp12t_site.lef
set cells $::env(CELLS)
foreach c $cells { read_lef $::env(LEFDIR)/$c.lef }
set orients {R0 MY MX R180}
set db [ord::get_db]
# a netlist with each signal pin of each copy on a net of its own
set v [open $::env(OUT)/pa.v w]
puts $v "module pa ();"
set maxw 0
foreach c $cells {
    set m [$db findMaster $c]
    set maxw [expr {max($maxw, [$m getWidth])}]
    foreach o $orients {
        set conns {}
        foreach t [$m getMTerms] {
            if {[$t getSigType] ni {SIGNAL CLOCK}} continue
            set n ${c}_${o}_[$t getName]
            puts $v "  wire $n;"
            lappend conns ".[$t getName]($n)"
        }
        puts $v "  $c ${c}__$o ([join $conns {, }]);"
    }
}
puts $v "endmodule"
close $v
read_verilog $::env(OUT)/pa.v
link_design pa
set dbu [$db getDbuPerMicron]
set sw [expr {round(0.46 * $dbu)}]; set rh [expr {round(4.08 * $dbu)}]
set gap [expr {4 * $sw}]
set rowx [expr {2 * $maxw + 3 * $gap}]
set nrows [expr {2 * [llength $cells]}]
initialize_floorplan -site hp12t -die_area [list 0 0 [expr {($rowx + 2 * $gap) / double($dbu)}] [expr {($nrows + 2) * $rh / double($dbu)}]] \
    -core_area [list [expr {$gap / double($dbu)}] [expr {$rh / double($dbu)}] [expr {($rowx + $gap) / double($dbu)}] [expr {($nrows + 1) * $rh / double($dbu)}]]
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
set r 0
foreach c $cells {
    set w [[$db findMaster $c] getWidth]
    foreach {o row col} {R0 0 0 MY 0 1 MX 1 0 R180 1 1} {
        set x [expr {2 * $gap + $col * ($maxw + $gap)}]
        set y [expr {(1 + $r + $row) * $rh}]
        set inst [[ord::get_db_block] findInst ${c}__$o]
        $inst setOrient $o
        $inst setLocation $x $y
        # setLocation places the origin; a flipped orientation moves the box, so put the
        # bounding box's lower left where the slot starts
        set bb [$inst getBBox]
        $inst setLocation [expr {2 * $x - [$bb xMin]}] [expr {2 * $y - [$bb yMin]}]
        $inst setPlacementStatus FIRM
    }
    incr r 2
}
check_placement -verbose
set_routing_layers -signal met1-met4
set stopped [catch {pin_access} err]
# a pin without an access point: the instance terminal has none after pin access
foreach c $cells {
    set npins [llength [lmap t [[$db findMaster $c] getMTerms] {if {[$t getSigType] ni {SIGNAL CLOCK}} continue; set t}]]
    foreach o $orients {
        if {$stopped} { puts "pa_row $c $o $npins - (the router stopped: $err)"; continue }
        set miss {}
        foreach it [[[ord::get_db_block] findInst ${c}__$o] getITerms] {
            if {[$it getNet] eq "NULL" || [[$it getMTerm] getSigType] ni {SIGNAL CLOCK}} continue
            if {[llength [$it getPrefAccessPoints]] == 0} { lappend miss [[$it getMTerm] getName] }
        }
        puts "pa_row $c $o $npins [llength $miss] [expr {$miss eq {} ? "none" : [join $miss ,]}]"
    }
}
