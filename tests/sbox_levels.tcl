# Levelling proof of the S-box netlist, from the structural Verilog itself (tclsh):
#   tclsh tests/sbox_levels.tcl block/sbox/present_sbox.v  -> a table for tests/judge.sh on stdout:
#   the top module, its level errors, 2N-2N2P gates, phases from entry to exit, the first errors
# Entry cells (s2d) take top-level inputs and sit at depth 0; every 2N-2N2P gate's inputs
# must all come from gates (or entry cells) of one depth, and it must run on the power
# clock one phase after theirs (PC0 -> PC1 -> PC2 -> PC3 -> PC0); every exit cell (d2s) must
# read one depth, the same for all exits, and drive a top-level output.
set f [open [lindex $argv 0]]; set src [read $f]; close $f
regsub -all {//[^\n]*} $src {} src
regexp {module\s+(\w+)\s*\(([^)]*)\)} $src -> top ports
set ins {}; set outs {}
set dir {}
foreach tok [split $ports ,] {
    if {[regexp {(input|output)\s+(?:wire\s+)?(\w+)} $tok -> dir n]} { } else { set n [string trim $tok] }
    lappend [expr {$dir eq "input" ? "ins" : "outs"}] [string trim $n]
}
set errs {}
set insts {}
foreach {- cell name conns} [regexp -all -inline {(hp12t__\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $src] {
    set pins [dict create]
    foreach {- p n} [regexp -all -inline {\.(\w+)\(\s*(\w*)\s*\)} $conns] { dict set pins $p $n }
    dict set insts $name [list $cell $pins]
}
# which instance drives each net (X or X_N of an entry cell or gate)
set drv [dict create]
dict for {name v} $insts {
    lassign $v cell pins
    if {[string match *d2s* $cell]} continue
    foreach p {X X_N} { if {[dict exists $pins $p]} { dict set drv [dict get $pins $p] $name } }
}
proc phase {pins} { if {![regexp {^PC([0-3])$} [dict get $pins PC] -> k]} { return -1 }; return $k }
# depths by relaxation: entry cells 0, a gate one more than its drivers
set depth [dict create]
dict for {name v} $insts {
    lassign $v cell pins
    if {[string match *s2d* $cell]} {
        dict set depth $name 0
        if {[dict get $pins A] ni $ins} { lappend errs "$name: entry input [dict get $pins A] is not a top-level input" }
    }
}
set gates 0; set exitdepths {}
for {set pass 0} {$pass < [dict size $insts]} {incr pass} {
    dict for {name v} $insts {
        lassign $v cell pins
        if {[dict exists $depth $name] || [string match *s2d* $cell]} continue
        set ds {}
        set ok 1
        dict for {p n} $pins {
            if {$p in {PC X X_N} || ([string match *d2s* $cell] && $p eq "X")} continue
            if {![dict exists $drv $n] || ![dict exists $depth [dict get $drv $n]]} { set ok 0; break }
            lappend ds [dict get $depth [dict get $drv $n]]
        }
        if {$ok} { dict set depth $name [expr {[lindex [lsort -integer -unique $ds] end] + 1}] }
    }
}
dict for {name v} $insts {
    lassign $v cell pins
    if {[string match *s2d* $cell]} continue
    if {![dict exists $depth $name]} { lappend errs "$name: an input is not driven by an entry cell or gate"; continue }
    set d [dict get $depth $name]
    dict for {p n} $pins {
        if {$p in {PC X X_N} || ([string match *d2s* $cell] && $p eq "X")} continue
        set u [dict get $drv $n]
        if {[dict get $depth $u] != $d - 1} { lappend errs "$name.$p: from $u at depth [dict get $depth $u], want [expr {$d - 1}]" }
        if {![string match *d2s* $cell]} {
            set want [expr {([phase [lindex [dict get $insts $u] 1]] + 1) % 4}]
            if {[phase $pins] != $want} { lappend errs "$name: on [dict get $pins PC], input $p from $u on [dict get [lindex [dict get $insts $u] 1] PC]: want PC$want" }
        }
    }
    if {[string match *d2s* $cell]} {
        lappend exitdepths [expr {$d - 1}]
        if {[dict get $pins X] ni $outs} { lappend errs "$name: exit output [dict get $pins X] is not a top-level output" }
    } else { incr gates }
}
set exitdepths [lsort -integer -unique $exitdepths]
if {[llength $exitdepths] != 1} { lappend errs "exits read depths $exitdepths: paths differ in length" }
foreach i $ins { if {![string match PC* $i] && ![llength [lsearch -all [lmap v [dict values $insts] {dict get [lindex $v 1] A}] $i]]} { lappend errs "input $i drives no entry cell" } }
set first [expr {$errs eq {} ? "none" : [join [lrange $errs 0 4] {; }]}]
puts "top\tlevel_errors\tgates\tphases\tfirst_errors"
puts [join [list $top [llength $errs] $gates [expr {[llength $exitdepths] == 1 ? $exitdepths : "-"}] [string map {\t " "} $first]] \t]
