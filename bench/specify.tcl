# The PC-to-rail delays of the 2N-2N2P stages from the Liberty (issue 32): the Verilog specify
# numbers of views/hp12t.v, and the table interpolated at a rail's own load for bench/phase.sh.
#   tclsh bench/specify.tcl write LIB VIN    VIN (views/hp12t.v) with every "(PC => X) = (...);
#                                            (PC => X_N) = (...);" line rewritten from LIB (stdout)
#   tclsh bench/specify.tcl at LIB RAMP_NS   for each line "CELL PIN LOAD_fF" on stdin, prints
#                                            "CELL PIN LOAD_fF RISE FALL RISE_MIN RISE_MAX FALL_MIN
#                                            FALL_MAX" (ns): LIB's cell_rise and cell_fall of PIN from
#                                            PC at that PC ramp and load, and their min and max as below
# The specify of each PC-clocked stage (every module with a (PC => X) path) is min:typ:max, in
# whole ps, rise then fall, of its pin's cell_rise and cell_fall tables (related_pin PC;
# rising_edge / falling_edge), each pin from its own tables:
#   min, max  the least and the greatest value over the PC ramps the Liberty is made for (its
#             index_1, 10-90% transition: RAMP_MIN..RAMP_MAX) and the loads the library supports
#             per rail (LOAD_MIN..LOAD_MAX: SPEC, "out and out_b each loaded by random capacitors
#             of up to 10 fF"). The table is piecewise bilinear in ramp and load, so the extremes
#             lie on its index points inside the range and on the range's ends.
#   typ       at the nominal point: RAMP_TYP (T = 40 ns, the period of the phase bench, the
#             Verilog pipeline test and STA) and LOAD_TYP (the middle load of the table, the load
#             of bench/char.tcl's energies and of the phase bench's rise-mismatch copy).
# Interpolation as a Liberty reader does it (OpenSTA): bilinear between index points, and past the
# first or last point linear from the two nearest (the loads below the table's 1 fF down to 0).
# A missing table, or one whose values are not finite numbers, stops with an ERROR line, exit 1.
# Nothing here is fitted to a simulation: a change of the Liberty changes these numbers, and the
# suite holds the committed views/hp12t.v equal to what this writes (tests/specify.sh).
set RAMP_MIN 2.0   ;# ns, PC 10-90%: the Liberty's first index_1 point (R = 2.5 ns, T = 10 ns)
set RAMP_MAX 8.0   ;# ns: its last (R = 10 ns, T = 40 ns)
set RAMP_TYP 8.0   ;# ns: T = 40 ns, the suite's period (bench/phase.sh, tests/pipeline.v, STA)
set LOAD_MIN 0.0   ;# fF per rail (SPEC: random loads of up to 10 fF)
set LOAD_MAX 10.0  ;# fF per rail
set LOAD_TYP 5.0   ;# fF: the table's middle point, bench/char.tcl's energy load
lassign $argv mode lib arg
proc die {msg} { puts stderr "ERROR bench/specify.tcl: $msg"; exit 1 }
if {$mode ni {write at} || $lib eq "" || $arg eq ""} { die "usage: tclsh bench/specify.tcl write LIB VIN | at LIB RAMP_NS" }
if {[catch {open $lib} f]} { die "no Liberty $lib" }
set L [read $f]; close $f
set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
proc nums {s what} {
    set v [lmap x [split [string map {\" {} \\ {} \n {}} $s] ,] {string trim $x}]
    foreach x $v { if {![regexp $::num $x]} { die "$what: '$x' is not a number" } }
    return $v
}
# the PC tables' template: index_1 (ramp, ns), index_2 (load, pF)
if {![regexp {lu_table_template \(pc_tbl\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $L -> i1 i2]} {
    die "$lib: no lu_table_template (pc_tbl) with index_1 and index_2"
}
set I1 [nums $i1 "$lib pc_tbl index_1"]
set I2 [lmap c [nums $i2 "$lib pc_tbl index_2"] {expr {$c * 1000.0}}]   ;# fF
# table CELL PIN KIND: the rows of KIND (cell_rise|cell_fall) of PIN from PC, a list of lists
proc table {cell pin kind} {
    set ob "\{"; set cb "\}"
    if {![regexp "cell \\($cell\\) \\$ob\(.*?\)\n    \\$cb" $::L -> body]} { die "$::lib: no cell $cell" }
    if {![regexp "pin \\($pin\\) \\$ob\(.*?\)\n        \\$cb" $body -> pbody]} { die "$::lib: no pin $pin in $cell" }
    foreach tg [regexp -all -inline "timing \\(\\) \\$ob.*?\n            \\$cb" $pbody] {
        if {![string match "*related_pin : \"PC\"*" $tg]} continue
        if {![regexp "$kind \\(pc_tbl\\) \\$ob\\s*values \\((\[^)\]*)\\);" $tg -> vals]} continue
        set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {nums $r "$::lib $cell/$pin $kind"}]
        if {[llength $rows] != [llength $::I1] || [lsearch -not -all [lmap r $rows {llength $r}] [llength $::I2]] ne ""} {
            die "$::lib $cell/$pin $kind: not [llength $::I1] x [llength $::I2] values"
        }
        return $rows
    }
    die "$::lib: no $kind of $cell/$pin from PC"
}
# seg IDX X: the index i of the segment IDX(i)..IDX(i+1) that X falls in or is nearest to, and
# the fraction along it (below 0 or above 1 past the table: linear extrapolation)
proc seg {idx x} {
    set n [llength $idx]; set i 0
    while {$i < $n - 2 && $x > [lindex $idx [expr {$i + 1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}
# at ROWS RAMP LOAD: the table's value at that ramp (ns) and load (fF), ns
proc at {rows ramp load} {
    lassign [seg $::I1 $ramp] i u; lassign [seg $::I2 $load] j v
    set r0 [lindex $rows $i]; set r1 [lindex $rows [expr {$i + 1}]]
    set a [expr {[lindex $r0 $j] + $v * ([lindex $r0 [expr {$j + 1}]] - [lindex $r0 $j])}]
    set b [expr {[lindex $r1 $j] + $v * ([lindex $r1 [expr {$j + 1}]] - [lindex $r1 $j])}]
    return [expr {$a + $u * ($b - $a)}]
}
# the points where a piecewise bilinear table over [lo, hi] can take its extremes
proc points {idx lo hi} {
    set p [list $lo $hi]
    foreach x $idx { if {$x > $lo && $x < $hi} { lappend p $x } }
    return $p
}
# range ROWS: the least and the greatest value (ns) over the ramp and load range
proc range {rows} {
    set lo {}; set hi {}
    foreach r [points $::I1 $::RAMP_MIN $::RAMP_MAX] {
        foreach c [points $::I2 $::LOAD_MIN $::LOAD_MAX] {
            set v [at $rows $r $c]
            if {$lo eq {} || $v < $lo} { set lo $v }
            if {$hi eq {} || $v > $hi} { set hi $v }
        }
    }
    return [list $lo $hi]
}
# mtm ROWS: "min:typ:max" in whole ps
proc mtm {rows} {
    lassign [range $rows] lo hi
    return "[expr {round($lo * 1000)}]:[expr {round([at $rows $::RAMP_TYP $::LOAD_TYP] * 1000)}]:[expr {round($hi * 1000)}]"
}
if {$mode eq "at"} {
    if {![regexp $num $arg]} { die "ramp '$arg' is not a number" }
    while {[gets stdin line] >= 0} {
        if {[llength $line] == 0} continue
        lassign $line cell pin load
        if {![regexp $num $load]} { die "load '$load' of $cell/$pin is not a number" }
        set r [table $cell $pin cell_rise]; set f [table $cell $pin cell_fall]
        puts [format "%s %s %s %.5g %.5g %.5g %.5g %.5g %.5g" $cell $pin $load [at $r $arg $load] [at $f $arg $load] {*}[range $r] {*}[range $f]]
    }
    exit 0
}
# write: every specify line with a (PC => X) path, its delays from the Liberty
if {[catch {open $arg} f]} { die "no Verilog $arg" }
set out {}; set module {}; set n 0
foreach line [split [string trimright [read $f] \n] \n] {
    if {[regexp {^module (hp12t__[A-Za-z0-9_]+)} $line -> module]} {}
    if {[regexp {^(\s*)specify \(PC => X\) = } $line -> ind]} {
        set s "${ind}specify"
        foreach pin {X X_N} {
            append s " (PC => $pin) = ([mtm [table $module $pin cell_rise]], [mtm [table $module $pin cell_fall]]);"
        }
        set line "$s endspecify"; incr n
    }
    lappend out $line
}
close $f
if {$n == 0} { die "$arg: no (PC => X) specify line" }
puts [join $out \n]
