# Capacitance balance of the 2N-2N2P gates (issue 9): C(node) = sum of the parasitic netlist's
# capacitors touching the node (build/ext/<cell>.pex.spice, the opposite rail included, as
# hp12t::node_caps sums them), the figure hp12t::balance_wiring matches at build time. FAIL when |C(X) - C(X_N)| / max > 3%.
# Usage: tclsh tests/balance.tcl CELL... -> one PASS/FAIL line per cell.
# (The PC-to-output rise mismatch is reported by bench/energy.sh, not gated here: see README.)
set TOL 0.03
source [file join [file dirname [info script]] .. tcl hp12t.tcl]   ;# hp12t::node_caps
foreach cell $argv {
    set file build/ext/$cell.pex.spice
    if {![file exists $file]} { puts "FAIL balance $cell: no $file"; continue }
    lassign [hp12t::node_caps $file] cx cxn
    if {$cx == 0 || $cxn == 0} { puts "FAIL balance $cell: no capacitor on X or X_N in $file"; continue }
    set mis [expr {abs($cx - $cxn) / max($cx, $cxn)}]
    set msg [format "balance %s: C(X) %.3f fF, C(X_N) %.3f fF, mismatch %.1f%% (limit %.0f%%)" $cell $cx $cxn [expr {100 * $mis}] [expr {100 * $TOL}]]
    puts [expr {$mis <= $TOL ? "PASS $msg" : "FAIL $msg"}]
}
