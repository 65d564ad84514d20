# No fighting pair on the DC supply (issue 20): in a cell's netlist, for every assignment of 0/1
# to the nets that drive gates, no chain of conducting devices joins VPWR to VGND (an nfet
# conducts with its gate at 1, a pfet at 0; gates on VPWR are 1, on VGND 0). Every assignment,
# not just the consistent ones, so the states a node passes through while it switches count
# too; at digital levels this is what "no pull-up ever fights a pull-down" means, at any PC
# period. The exit cell's old keeper latch fails it (A = 1 with Q = 0: its keeper pfet on VPWR
# and its set nfet conduct together); PC-powered 2N-2N2P devices never reach VPWR.
# Usage: tclsh tests/contention.tcl NETLIST CELL [NETLIST CELL ...]  (CDL or extracted SPICE)
# -> one PASS/FAIL line per CELL (its netlists together), from tests/judge.sh on the table
# build/contention/<first CELL>/contention.tsv (for a netlist outside cells/ and build/ext/, a
# damaged copy: beside it, in its folder's contention/), one row per netlist: its devices, the
# devices it must have at least (1 when the cell has a pin besides the supplies; a tap or fill
# cell has none, and nothing that could conduct), its gate nets, the gate states tried and those
# with VPWR joined to VGND (fights), and a note (the first fighting state, or why nothing was
# measured). A netlist that is missing, lacks the subckt or has too many gate nets has '-'.
# the gate nets enumerated at most: 2^16 states of a union-find each (the largest gate, ada211o,
# has 10)
set MAX_GATES 16
set SUPPLIES {VGND VPWR VPB VNB}
# {pins devs} of subckt CELL in FILE, devs as {name n|p drain gate source}; an error when FILE
# has no CELL
proc devices {file cell} {
    set f [open $file]; set txt [read $f]; close $f
    if {![regexp -nocase -line "^\\.subckt $cell\\s" $txt]} { error "no subckt $cell" }
    # join continuation lines, then keep the X/M lines of subckt CELL
    regsub -all {\n\+} $txt { } txt
    set on 0; set devs {}; set pins {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt]} {
            set on [string equal [lindex $w 1] $cell]; if {$on} { set pins [lrange $w 2 end] }; continue
        }
        if {[string equal -nocase [lindex $w 0] .ends]} { set on 0; continue }
        if {!$on || ![regexp -nocase {^[xm]} [lindex $w 0]]} continue
        lassign $w name d g s b model
        if {[string match *nfet* $model]} { lappend devs [list $name n $d $g $s] } \
        elseif {[string match *pfet* $model]} { lappend devs [list $name p $d $g $s] }
    }
    return [list $pins $devs]
}
# union-find over the nets joined by the devices that conduct in state `val` (dict net -> 0/1)
proc find {p n} { upvar $p P; while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }; return $n }
proc joined {devs val} {
    array set P {}
    foreach dv $devs {
        lassign $dv name t d g s
        set v [dict get $val $g]
        if {($t eq "n" && $v) || ($t eq "p" && !$v)} {
            set a [find P $d]; set b [find P $s]
            set P($a) $b; if {![info exists P($b)]} { set P($b) $b }
        }
    }
    return [expr {[find P VPWR] eq [find P VGND]}]
}
# the table's row of one netlist: file devices min_devices gates states fights note
proc measure {file cell} {
    global MAX_GATES SUPPLIES
    set row [list [file tail $file] - - - - -]
    if {![file exists $file]} { return [concat $row [list "no file $file"]] }
    if {[catch {devices $file $cell} got]} { return [concat $row [list $got]] }
    lassign $got pins devs
    set min [expr {[llength [lmap p $pins {expr {$p in $SUPPLIES ? [continue] : $p}}]] ? 1 : 0}]
    set gates [lsort -unique [lmap d $devs {expr {[lindex $d 3] in {VPWR VGND} ? [continue] : [lindex $d 3]}}]]
    if {[llength $gates] > $MAX_GATES} {
        return [list [file tail $file] [llength $devs] $min [llength $gates] - - "too many gate nets to enumerate"]
    }
    set nstates [expr {1 << [llength $gates]}]
    set fights 0; set note -
    for {set k 0} {$k < $nstates} {incr k} {
        set val [dict create VPWR 1 VGND 0]
        set i 0; foreach g $gates { dict set val $g [expr {($k >> $i) & 1}]; incr i }
        if {[joined $devs $val]} {
            if {!$fights} { set note "VPWR joined to VGND with [join [lmap g $gates {expr {"$g=[dict get $val $g]"}}] {, }]" }
            incr fights
        }
    }
    return [list [file tail $file] [llength $devs] $min [llength $gates] $nstates $fights $note]
}
set cells {}; set dir {}
set here [lmap d {cells build/ext} {file normalize $d}]
foreach {file cell} $argv {
    if {$cell ni $cells} { lappend cells $cell }
    if {[file normalize [file dirname $file]] ni $here} { set dir [file join [file dirname $file] contention] }
}
if {$dir eq ""} { set dir build/contention/[lindex $cells 0] }
file mkdir $dir
set f [open $dir/contention.tsv w]
puts $f [join {cell netlist devices min_devices gates states fights note} \t]
foreach {file cell} $argv { puts $f [join [concat $cell [measure $file $cell]] \t] }
close $f
puts [exec bash tests/judge.sh contention $dir/contention.tsv -s $cells fights==0 states>=1 devices>=min_devices]
