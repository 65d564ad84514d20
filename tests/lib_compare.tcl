# Committed Liberty equals the regenerated one: text tokens exact, numbers within the
# printing precision (4 significant digits: relative 1e-3).
# Usage: tclsh tests/lib_compare.tcl COMMITTED REGENERATED -> one PASS/FAIL line.
lassign $argv a b
set name [file tail $a]
foreach f [list $a $b] {
    if {![file exists $f]} { puts "FAIL lib $name: $f is missing"; exit 0 }
}
proc tokens {file} {
    set f [open $file]; set t [read $f]; close $f
    return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_.]*|[^\s0-9A-Za-z_]} $t]
}
set ta [tokens $a]; set tb [tokens $b]
if {[llength $ta] != [llength $tb]} { puts "FAIL lib $name: [llength $ta] tokens vs [llength $tb] regenerated"; exit 0 }
set num {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
set bad 0; set first {}
foreach x $ta y $tb {
    if {[regexp $num $x] && [regexp $num $y]} {
        if {abs($x - $y) > 1e-3 * max(abs($x), abs($y)) + 1e-12} { incr bad; if {$first eq {}} { set first "$x vs $y" } }
    } elseif {$x ne $y} { incr bad; if {$first eq {}} { set first "'$x' vs '$y'" } }
}
if {$bad == 0} { puts "PASS lib $name equals the regenerated one ([llength $ta] tokens)" } else { puts "FAIL lib $name: $bad tokens differ, first $first" }
