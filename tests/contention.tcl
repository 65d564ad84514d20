# No fighting pair on the DC supply (issue 20): in a cell's netlist, for every assignment of 0/1
# to the nets that drive gates, no chain of conducting devices joins VPWR to VGND (an nfet
# conducts with its gate at 1, a pfet at 0; gates on VPWR are 1, on VGND 0). Every assignment,
# not just the consistent ones, so the states a node passes through while it switches count
# too; at digital levels this is what "no pull-up ever fights a pull-down" means, at any PC
# period. The exit cell's old keeper latch fails it (A = 1 with Q = 0: its keeper pfet on VPWR
# and its set nfet conduct together); PC-powered 2N-2N2P devices never reach VPWR.
# Usage: tclsh tests/contention.tcl NETLIST CELL [NETLIST CELL ...]  (CDL or extracted SPICE)
# -> one PASS/FAIL line per CELL (its netlists together).
# the devices of subckt CELL in FILE as {name n|p drain gate source}; an error when FILE has no CELL
proc devices {file cell} {
    set f [open $file]; set txt [read $f]; close $f
    if {![regexp -nocase -line "^\\.subckt $cell\\s" $txt]} { error "no subckt $cell in $file" }
    # join continuation lines, then keep the X/M lines of subckt CELL
    regsub -all {\n\+} $txt { } txt
    set on 0; set devs {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt]} { set on [string equal [lindex $w 1] $cell]; continue }
        if {[string equal -nocase [lindex $w 0] .ends]} { set on 0; continue }
        if {!$on || ![regexp -nocase {^[xm]} [lindex $w 0]]} continue
        lassign $w name d g s b model
        if {[string match *nfet* $model]} { lappend devs [list $name n $d $g $s] } \
        elseif {[string match *pfet* $model]} { lappend devs [list $name p $d $g $s] }
    }
    return $devs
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
# NETS(cell): its netlists and their devices, {file devs file devs ...} (a cell without devices,
# tap or fill, has nothing that could conduct)
foreach {file cell} $argv {
    if {![file exists $file]} { puts "FAIL contention $cell: no netlist $file"; continue }
    if {[catch {devices $file $cell} devs]} { puts "FAIL contention $cell: $devs"; continue }
    lappend NETS($cell) $file $devs
}
foreach cell [lsort [array names NETS]] {
    set bad {}; set files {}
    foreach {f devs} $NETS($cell) {
        set gates [lsort -unique [lmap d $devs {expr {[lindex $d 3] in {VPWR VGND} ? [continue] : [lindex $d 3]}}]]
        if {[llength $gates] > 16} { lappend bad "[file tail $f]: [llength $gates] gate nets, too many to enumerate"; continue }
        set nstates [expr {1 << [llength $gates]}]
        for {set k 0} {$k < $nstates} {incr k} {
            set val [dict create VPWR 1 VGND 0]
            set i 0; foreach g $gates { dict set val $g [expr {($k >> $i) & 1}]; incr i }
            if {[joined $devs $val]} {
                set st [lmap g $gates {expr {"$g=[dict get $val $g]"}}]
                lappend bad "[file tail $f]: VPWR joined to VGND with [join $st {, }]"
                break
            }
        }
        lappend files "[file tail $f] ($nstates gate states)"
    }
    if {[llength $bad]} { puts "FAIL contention $cell: [join $bad {; }]" } \
    else { puts "PASS contention $cell: no path from VPWR to VGND in any gate state: [join $files {, }]" }
}
