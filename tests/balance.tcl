# Capacitance balance of the 2N-2N2P gates (issue 9): C(node) = sum of the parasitic netlist's
# capacitors touching the node (build/ext/<cell>.pex.spice, the opposite rail included, as
# hp12t::node_caps sums them), the figure hp12t::balance_wiring matches at build time.
# FAIL when |C(X) - C(X_N)| / max > 3%.
# Usage: tclsh tests/balance.tcl CELL... -> one PASS/FAIL line per cell, from tests/judge.sh on
# build/balance/balance.tsv: C(X), C(X_N) in fF and their mismatch in %, '-' when the netlist is
# missing or unreadable or a node's sum is not positive (a sum of nothing is not a balance).
# (The PC-to-output rise mismatch is reported by bench/energy.sh, not gated here: see README.)
# the mismatch limit, % (README, "What `make check` runs, per cell": capacitance balance within 3%)
set MAX_MISMATCH_PCT 3
source [file join [file dirname [info script]] .. tcl hp12t.tcl]   ;# hp12t::node_caps
set dir build/balance; file mkdir $dir
set f [open $dir/balance.tsv w]
puts $f [join {cell c_x_fF c_xn_fF mismatch_pct note} \t]
foreach cell $argv {
    set file build/ext/$cell.pex.spice
    set cx 0; set cxn 0; set note -
    if {![file exists $file]} { set note "no $file" } \
    elseif {[catch {hp12t::node_caps $file} caps]} { set note "$file unreadable: $caps" } \
    else { lassign $caps cx cxn; if {$cx <= 0 || $cxn <= 0} { set note "no positive capacitance on X or X_N in $file" } }
    set row [lmap c [list $cx $cxn] {if {$c > 0} { format %.3f $c } else { string cat - }}]
    lappend row [if {$cx > 0 && $cxn > 0} { format %.4f [expr {100 * abs($cx - $cxn) / max($cx, $cxn)}] } else { string cat - }]
    puts $f [join [concat $cell $row [list [string map {\t { } \n { }} $note]]] \t]
}
close $f
puts [exec bash tests/judge.sh balance $dir/balance.tsv -s $argv mismatch_pct<=$MAX_MISMATCH_PCT]
