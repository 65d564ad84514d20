# Proof, part 2: count nfets and pfets in every netlist of each 2N-2N2P gate (hand-written
# CDL, extracted LVS and parasitic netlists) and compare with the transistor cost recomputed
# from the gate's function, as in the paper: the nfet series-parallel network of the function
# plus that of its complement (one nfet per literal each, by De Morgan), two cross-coupled
# nfets and two latch pfets; a drive-4 cell has it all twice, in parallel. The function is
# read from the Verilog model (X <= ...).
# Usage: tclsh tests/devcount.tcl CELL... -> one PASS/FAIL line per cell, from tests/judge.sh on
# build/devcount/devcount.tsv: a row per netlist with its nfets and pfets and the cost want_n,
# want_p ('-' for a netlist that is missing or has no subckt of the cell, and for a cost without
# a Verilog function).

proc model_function {cell} {
    set f [open views/hp12t.v]; set v [read $f]; close $f
    if {![regexp "module $cell \\(.*?endmodule" $v body]} { error "no Verilog model for $cell" }
    if {![regexp {posedge PC\) begin X <= ([^;]+);} $body -> expr]} { error "no X <= ... in $cell" }
    return $expr
}

# A drive-4 cell (name ending _4) is the whole network twice in parallel; other drives widen
# the devices and keep their number. A leak-resistant cell (_sec_) adds two discharge nfets
# (X and X_N to VGND on DC) and, when the function has more than one literal (so one side is
# a series stack with an inner node), two dummy nfets that hang a dead-end node on the rising
# rail in the codes where the inner node is not on it.
proc cost {expr cell} {
    set lits [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr]
    set k [expr {[string match *_4 $cell] ? 2 : 1}]
    set n [expr {$k * (2 * [llength $lits] + 2)}]
    if {[string match *_sec_* $cell]} { incr n [expr {[llength $lits] > 1 ? 4 : 2}] }
    return [list $n [expr {2 * $k}]]
}

# {nfets pfets} in FILE, or {- -} when FILE is missing or holds no subckt CELL
proc count {file cell} {
    if {![file exists $file]} { return {- -} }
    set f [open $file]; set txt [read $f]; close $f
    if {![regexp -nocase -line "^\\.subckt $cell\\s" $txt]} { return {- -} }
    set n 0; set p 0
    foreach line [split $txt \n] {
        if {![string match -nocase x* $line]} continue
        if {[regexp {sky130_fd_pr__nfet_01v8} $line]} { incr n }
        if {[regexp {sky130_fd_pr__pfet_01v8} $line]} { incr p }
    }
    return [list $n $p]
}

set dir build/devcount; file mkdir $dir
set f [open $dir/devcount.tsv w]
puts $f [join {cell netlist nfets pfets want_n want_p function} \t]
foreach cell $argv {
    if {[catch {model_function $cell} expr]} { set want {- -} } else { set want [cost $expr $cell] }
    foreach file [list cells/$cell.cdl build/ext/$cell.lvs.spice build/ext/$cell.pex.spice] {
        puts $f [join [concat $cell [file tail $file] [count $file $cell] $want [list $expr]] \t]
    }
}
close $f
puts [exec bash tests/judge.sh devcount $dir/devcount.tsv -s $argv nfets==want_n pfets==want_p]
