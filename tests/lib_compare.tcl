# Committed Liberty equals the regenerated one: text tokens exact, numbers within the
# printing precision (4 significant digits: relative 1e-3).
# Usage: tclsh tests/lib_compare.tcl COMMITTED REGENERATED -> one PASS/FAIL line, from
# tests/judge.sh on build/lib_compare/<COMMITTED's name>/lib_compare.tsv (a COMMITTED outside
# views/lib, a damaged copy: beside it, in its folder's lib_compare/): the tokens of each file,
# the numbers compared, those that differ beyond the precision, the text tokens that differ and
# the nan/inf tokens of both ('-' when a file is missing, or when the token counts differ and
# nothing pairs up), and a note (the first difference).
# the relative difference a number may have: 4 significant digits printed (bench/char.tcl's %.4g)
set REL_TOL 1e-3
lassign $argv a b
set name [file tail $a]
proc tokens {file} {
    set f [open $file]; set t [read $f]; close $f
    return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_.]*|[^\s0-9A-Za-z_]} $t]
}
# the row after the subject: committed_tokens regenerated_tokens compared numbers_off text_off
# nonfinite note
proc measure {a b} {
    global REL_TOL
    set n {}; set toks {}; set miss {}
    foreach f [list $a $b] {
        if {[file exists $f]} { set t [tokens $f]; lappend toks $t; lappend n [llength $t] } \
        else { lappend toks {}; lappend n -; lappend miss $f }
    }
    if {$miss ne ""} { return [concat $n - - - - [list "[join $miss { and }] missing"]] }
    lassign $toks ta tb
    if {[llength $ta] != [llength $tb]} { return [concat $n - - - - [list "token counts differ"]] }
    set num {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    set compared 0; set noff 0; set toff 0; set first -
    # a value the characterisation did not get, printed as nan or inf, in both files is no match
    set nonfinite [llength [lsearch -all -regexp -nocase [concat $ta $tb] {^(nan|inf|infinity)$}]]
    foreach x $ta y $tb {
        if {[regexp $num $x] && [regexp $num $y]} {
            incr compared
            if {abs($x - $y) > $REL_TOL * max(abs($x), abs($y)) + 1e-12} { incr noff; if {$first eq "-"} { set first "first $x vs $y" } }
        } elseif {$x ne $y} { incr toff; if {$first eq "-"} { set first "first '$x' vs '$y'" } }
    }
    return [concat $n $compared $noff $toff $nonfinite [list $first]]
}
set dir build/lib_compare/$name
if {[file normalize [file dirname $a]] ne [file normalize views/lib]} { set dir [file join [file dirname $a] lib_compare] }
file mkdir $dir
set f [open $dir/lib_compare.tsv w]
puts $f [join {lib committed_tokens regenerated_tokens compared numbers_off text_off nonfinite note} \t]
puts $f [join [concat $name [measure $a $b]] \t]
close $f
puts [exec bash tests/judge.sh lib $dir/lib_compare.tsv -s $name \
    committed_tokens==regenerated_tokens compared>=1 numbers_off==0 text_off==0 nonfinite==0]
