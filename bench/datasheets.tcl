# Datasheet of every 2N-2N2P gate and of the entry and exit cells: tclsh bench/datasheets.tcl OUTDIR
# Writes OUTDIR/<cell>.md, OUTDIR/<cell>.png (KLayout rendering of build/gds/<cell>.gds) and
# OUTDIR/README.md (the index). Every figure is read from a file a command of the repo made:
#   function, pins        views/hp12t.v (the Verilog model); transistors cells/<cell>.cdl
#   width, area           views/lef/<cell>.lef (SIZE)
#   delays, setup/hold,   views/lib/hp12t_{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib
#     input capacitance
#   balance, energy       build/reports/energy.tsv      (bench/energy.sh)
#   kit comparison        build/reports/kit_energy.tsv  (bench/kit_energy.sh)
#   buffer drive at ss    build/reports/drive.md        (bench/drive.sh)
#   entry/exit cells'     build/reports/flip_energy.tsv and its load and gate from .md
#     VPWR energy per flip  (bench/flip_energy.sh, run by make check)
# It stops (non-zero, naming the file) when one of them is missing, before writing anything.
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh bench/datasheets.tcl OUTDIR"; exit 2 }
set top [pwd]
set LIBS {tt tt_025C_1v80 ss ss_100C_1v60 ff ff_n40C_1v95}
set need [list views/hp12t.v build/reports/energy.tsv build/reports/kit_energy.tsv build/reports/drive.md \
    build/reports/flip_energy.tsv build/reports/flip_energy.md]
foreach {c n} $LIBS { lappend need views/lib/hp12t_$n.lib }
foreach f $need { if {![file exists $f]} { puts stderr "ERROR: $f missing (see the header of bench/datasheets.tcl)"; exit 1 } }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set V [slurp views/hp12t.v]

# ---- model: gates, inputs, X and X_N functions ---------------------------------------------
set gates {}
foreach m [lrange [split [string map {endmodule \x01} $V] \x01] 0 end-1] {
    if {![regexp {module (hp12t__ad\w+) \(input ([A-Za-z0-9_, ]+), PC,( DC,)? output reg X, X_N} $m -> name ins]} continue
    set body $m
    set inputs [lmap p [split $ins ,] {string trim $p}]
    regexp {X <= ([^;]+);} $body -> fx
    regexp {X_N <= ([^;]+);} $body -> fxn
    dict set gates $name [dict create inputs $inputs fx $fx fxn $fxn]
}
foreach g [dict keys $gates] {
    foreach f [list views/lef/$g.lef build/gds/$g.gds] {
        if {![file exists $f]} { puts stderr "ERROR: $f missing for $g"; exit 1 }
    }
}

# ---- the entry and exit cells: what each is; pins from the model -----------------------------
set statics [dict create \
    hp12t__s2d_1 [dict create role entry short "entry: static A -> X = A, X_N = !A on PC" \
        what "Entry cell: static A -> dual rail X = A, X_N = !A on the power clock PC (evaluate on PC's rise, hold, reset on its fall). It is transparent while PC is high: A may change only in PC's wait (the Verilog model flags a change while PC is high; the Liberty's setup/hold still time A as for an edge-triggered stage, README \"Known limit\")." \
        supplies "VGND, VPWR (the static input inverter nA = !A, and the wells), VPB, VNB; X and X_N swing on PC"] \
    hp12t__d2s_1 [dict create role exit short "exit: dual rail A/A_N -> static X = A (NOR latch)" \
        what "Exit cell: dual rail A/A_N (a 2N-2N2P gate's X/X_N) -> static X = A on VPWR, held in all four phases. A NOR latch, QN = NOR(A, Q), Q = NOR(A_N, QN), X = !QN: the input that pulls a node down cuts that node's pull-up (weak long input pfets at VPWR), so no path joins VPWR to VGND in any state (tests/contention.tcl in make check, on the CDL and the extraction)." \
        supplies "VGND, VPWR (the latch, the output inverter and the wells), VPB, VNB"]]
# VPWR energy per flip: cell T kind fJ; the load and the gate as the bench's report states them
set F {}
foreach line [lrange [split [slurp build/reports/flip_energy.tsv] \n] 1 end] {
    if {$line eq ""} continue
    lassign [split $line \t] c T k v
    dict set F $c $T $k $v
}
set fmd [slurp build/reports/flip_energy.md]
if {![regexp {includes the ([0-9.]+) fJ that\s+charge the ([0-9.]+) fF load} $fmd -> eload cload]
    || ![regexp {exit-cell flip <= ([0-9.]+) fJ at ([^.]+)\.} $fmd -> limit gated]} {
    puts stderr "ERROR: build/reports/flip_energy.md does not state its load and gate (see bench/flip_energy.sh)"; exit 1
}
set gated [regsub -all {\s+} $gated " "]
foreach c [dict keys $statics] {
    if {![regexp "module $c \\(input (\[^\\n\]+?), output reg (\[^\\n\]+)\\n" $V -> ins outs]} {
        puts stderr "ERROR: no module $c in views/hp12t.v"; exit 1
    }
    dict set statics $c ins $ins
    dict set statics $c outs $outs
    foreach f [list views/lef/$c.lef build/gds/$c.gds cells/$c.cdl] {
        if {![file exists $f]} { puts stderr "ERROR: $f missing for $c"; exit 1 }
    }
    if {![dict exists $F $c]} { puts stderr "ERROR: build/reports/flip_energy.tsv has no row of $c (bench/flip_energy.sh)"; exit 1 }
}

# ---- Liberty: one table entry (tests/libval.tcl) ----------------------------------------------
proc libval {lib cell pin rel table {row 1} {col 1} {ttype ""}} {
    if {[catch {exec tclsh tests/libval.tcl $lib $cell $pin $rel $table $row $col $ttype} v]} { return "n/a" }
    return $v
}
# a pin's capacitance in fF (an attribute, not a table: tests/libval.tcl reads tables only)
proc libcap {lib cell pin} {
    if {[regexp [string map [list @ $cell] {cell \(@\) \{(.*?)\n    \}}] [slurp $lib] -> body]
        && [regexp [string map [list @ $pin] {pin \(@\) \{[^\}]*?capacitance : ([0-9.eE+-]+);}] $body -> c]} {
        return [format %.4g [expr {1000 * $c}]]
    }
    return "n/a"
}
# the point of a table template that libval's default row 1, column 1 reads: "X ns, Y fF"
proc libpoint {lib tmpl} {
    set re [string map [list @ $tmpl] {lu_table_template \(@\) \{[^\}]*?index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"}]
    if {![regexp $re [slurp $lib] -> i1 i2]} { return "n/a" }
    return "[string trim [lindex [split $i1 ,] 1]] ns, [format %.4g [expr {1000 * [string trim [lindex [split $i2 ,] 1]]}]] fF"
}

# ---- TSV rows: gate load freq kind code value --------------------------------------------------
proc tsv {file} {
    set d {}
    foreach line [lrange [split [slurp $file] \n] 1 end] {
        if {$line eq ""} continue
        lassign [split $line \t] g l f k c v
        dict set d $g $l $f $k $c $v
    }
    return $d
}
set E [tsv build/reports/energy.tsv]
set K [tsv build/reports/kit_energy.tsv]
proc get {d args} { if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] }; return "n/a" }
proc pct {x} { if {![string is double -strict $x]} { return $x }; return [format %.1f%% [expr {100 * $x}]] }
# a Verilog expression inside a Markdown table cell
proc md {expr} { return [string map {| \\|} $expr] }
proc code_label {code n} { set s ""; for {set i 0} {$i < $n} {incr i} { append s [expr {($code >> $i) & 1}] }; return $s }

file mkdir $out
set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
set lyp $::env(PDK_ROOT)/$pdk/libs.tech/klayout/tech/$pdk.lyp
set index {}
foreach g [dict keys $gates] {
    set inputs [dict get $gates $g inputs]
    set truein [lsearch -all -inline -not -glob $inputs *_N]
    set n [llength $truein]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp views/lef/$g.lef] -> w h
    set area [format %.2f [expr {$w * $h}]]
    exec klayout -b -r bench/layout_png.py -rd gds=build/gds/$g.gds -rd lyp=$lyp -rd out=$out/$g.png
    set md {}
    lappend md "# $g" ""
    lappend md "2N-2N2P dual-rail gate on the power clock PC (evaluate on PC's rise, hold, reset on its fall)." ""
    lappend md "Made by \`tclsh bench/datasheets.tcl reports/datasheets\` (run by \`make reports\`) from the files named in each section." ""
    lappend md "| | |" "|---|---|"
    lappend md "| function | X = [md [dict get $gates $g fx]]; X_N = [md [dict get $gates $g fxn]] |"
    lappend md "| inputs | [join $inputs {, }] (each input with its complement rail \`_N\`) |"
    lappend md "| outputs | X, X_N |"
    lappend md "| power clock | PC (its own pin; a phase of PC0..PC3) |"
    set plain [string map {_sec_ _} $g]
    if {$plain ne $g} {
        lappend md "| discharge clock | DC: the pulse DC_k inside the wait of the gate's PC_k (README, \"Discharge clock\"); nfets empty X and X_N (and through them the inner and dummy nodes) to VGND while it is high |"
    }
    lappend md "| supplies | VGND, VPWR (DC bias for the wells only), VPB, VNB |"
    lappend md "| width × height | $w × $h µm ([expr {round($w / 0.46)}] sites), area $area µm² (views/lef/$g.lef) |"
    lappend md "| layout, model, schematic | cells/$g.tcl, views/hp12t.v, cells/$g.cdl |"
    lappend md "" "!\[layout of $g\]($g.png)" ""
    lappend md "## Timing (Liberty, PC transition 4 ns, 5 fF on each rail)" ""
    lappend md "| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | setup / hold of each input (ns) |"
    lappend md "|---|---|---|---|---|"
    foreach {c name} $LIBS {
        set lib views/lib/hp12t_$name.lib
        set sh {}
        foreach p $truein {
            lappend sh "$p [libval $lib $g $p PC rise_constraint 0 0 setup_rising] / [libval $lib $g $p PC rise_constraint 0 0 hold_rising]"
        }
        lappend md "| $name | [libval $lib $g X PC cell_rise] | [libval $lib $g X_N PC cell_rise] | [libval $lib $g X PC cell_fall] | [join $sh {; }] |"
    }
    lappend md ""
    foreach line [split [slurp build/reports/drive.md] \n] {
        if {[regexp "^\\| $g \\| (\[^|\]+) \\| (\[^|\]+) \\|" $line -> cmax fo]} {
            lappend md "## Drive (bench/drive.sh, ss 1.6 V 100 C, T = 40 ns)" ""
            lappend md "Keeps >= 95% of the PC amplitude on its high rail in hold up to [string trim $cmax] fF on each of X and X_N (a fan-out of [string trim $fo] adbuf inputs beside 20 fF of wire)."
            break
        }
    }
    lappend md "" "## Balance (bench/energy.sh, tt, T = 40 ns, equal loads, real adbuf drivers)" ""
    lappend md "| figure | X | X_N | mismatch |" "|---|---|---|---|"
    lappend md "| extracted capacitance, sum of parasitic caps on the node (fF) | [get $E $g - - cap_fF X] | [get $E $g - - cap_fF X_N] | [pct [get $E $g - - cap_fF mismatch]] |"
    foreach l {5 10} {
        lappend md "| t_rise PC→rail, mean over codes, $l fF (ns) | [get $E $g $l 25 trise_ns X] | [get $E $g $l 25 trise_ns X_N] | [pct [get $E $g $l 25 trise_ns mismatch]] |"
    }
    lappend md "" "## Energy per PC cycle from PC and VPWR (the gate's wells) (fJ, tt; bench/energy.sh)" ""
    set head "| load, f |"; set sep "|---|"
    for {set c 0} {$c < (1 << $n)} {incr c} { append head " [code_label $c $n] |"; append sep "---|" }
    append head " NED codes | NSD codes | NED pairs | NSD pairs |"; append sep "---|---|---|---|"
    lappend md "Codes: bit i is input i of [join $truein {, }] (left to right)." "" $head $sep
    foreach l {5 10} {
        foreach f {1 25} {
            set row "| $l fF, $f MHz |"
            for {set c 0} {$c < (1 << $n)} {incr c} { append row " [get $E $g $l $f code [code_label $c $n]] |" }
            append row " [get $E $g $l $f code_stat NED] | [get $E $g $l $f code_stat NSD] | [get $E $g $l $f pair_stat NED] | [get $E $g $l $f pair_stat NSD] |"
            lappend md $row
        }
    }
    lappend md "" "## Beside the kit (sky130_fd_sc_hd from a 1.8 V DC supply; bench/kit_energy.sh)" ""
    lappend md "Energy per input transition over every ordered pair of input codes, from the gate's supply (mean, min,"
    lappend md "max, NED, NSD; negative: charge handed back to the supply) and from gate + inverter drivers."
    lappend md "Our gate's rows are energy per PC cycle drawn from PC and VPWR over the same ordered pairs." ""
    lappend md "| cell | load, f | mean (fJ) | min | max | NED | NSD | with drivers: mean | NED | NSD |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach l {5 10} {
        foreach f {1 25} {
            lappend md "| $g (per PC cycle) | $l fF, $f MHz | [get $E $g $l $f pair_stat mean] | [get $E $g $l $f pair_stat min] | [get $E $g $l $f pair_stat max] | [get $E $g $l $f pair_stat NED] | [get $E $g $l $f pair_stat NSD] | | | |"
        }
    }
    foreach k [lsort [dict keys $K]] {
        foreach l {5 10} {
            foreach f {1 25} {
                lappend md "| $k | $l fF, $f MHz | [get $K $k $l $f pair_stat mean] | [get $K $k $l $f pair_stat min] | [get $K $k $l $f pair_stat max] | [get $K $k $l $f pair_stat NED] | [get $K $k $l $f pair_stat NSD] | [get $K $k $l $f pair_drv_stat mean] | [get $K $k $l $f pair_drv_stat NED] | [get $K $k $l $f pair_drv_stat NSD] |"
            }
        }
    }
    if {$plain ne $g && [dict exists $gates $plain]} {
        regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp views/lef/$plain.lef] -> pw ph
        lappend md "" "## Cost of the variant (beside $plain)" ""
        lappend md "| figure | $g | $plain |" "|---|---|---|"
        lappend md "| area (µm², views/lef) | $area | [format %.2f [expr {$pw * $ph}]] |"
        foreach l {5 10} {
            foreach f {1 25} {
                lappend md "| $l fF, $f MHz: mean energy per cycle (fJ) / NED over code pairs | [get $E $g $l $f pair_stat mean] / [get $E $g $l $f pair_stat NED] | [get $E $plain $l $f pair_stat mean] / [get $E $plain $l $f pair_stat NED] |"
            }
        }
    }
    set fh [open $out/$g.md w]; puts $fh [join $md \n]; close $fh
    lappend index "| \[$g\]($g.md) | X = [md [dict get $gates $g fx]] | $w | $area | [pct [get $E $g - - cap_fF mismatch]] | [pct [get $E $g 5 25 trise_ns mismatch]] | [get $E $g 10 1 pair_stat NED] |"
}
# ---- the entry and exit cells ---------------------------------------------------------------
set tt views/lib/hp12t_tt_025C_1v80.lib
set sindex {}
foreach c [dict keys $statics] {
    set role [dict get $statics $c role]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp views/lef/$c.lef] -> w h
    set area [format %.2f [expr {$w * $h}]]
    set cdl [slurp cells/$c.cdl]
    set tr "[regexp -all -line {^X\S* .*nfet} $cdl]N+[regexp -all -line {^X\S* .*pfet} $cdl]P"
    exec klayout -b -r bench/layout_png.py -rd gds=build/gds/$c.gds -rd lyp=$lyp -rd out=$out/$c.png
    set md {}
    lappend md "# $c" "" [dict get $statics $c what] ""
    lappend md "Made by \`tclsh bench/datasheets.tcl reports/datasheets\` (run by \`make reports\`) from the files named in each section." ""
    lappend md "| | |" "|---|---|"
    lappend md "| inputs | [dict get $statics $c ins] |"
    lappend md "| outputs | [dict get $statics $c outs] |"
    lappend md "| supplies | [dict get $statics $c supplies] |"
    lappend md "| transistors | $tr (cells/$c.cdl) |"
    lappend md "| width × height | $w × $h µm ([expr {round($w / 0.46)}] sites), area $area µm² (views/lef/$c.lef) |"
    lappend md "| layout, model, schematic | cells/$c.tcl, views/hp12t.v, cells/$c.cdl |"
    lappend md "" "!\[layout of $c\]($c.png)" ""
    if {$role eq "entry"} {
        lappend md "## Timing and input capacitance (Liberty, PC transition [libpoint $tt pc_tbl] on each rail)" ""
        lappend md "| corner | PC→X rise (ns) | PC→X_N rise (ns) | PC fall→X reset (ns) | PC fall→X_N reset (ns) | setup / hold of A (ns) | C(A) (fF) | C(PC) (fF) |"
        lappend md "|---|---|---|---|---|---|---|---|"
        foreach {k name} $LIBS {
            set lib views/lib/hp12t_$name.lib
            lappend md "| $name | [libval $lib $c X PC cell_rise] | [libval $lib $c X_N PC cell_rise] | [libval $lib $c X PC cell_fall] | [libval $lib $c X_N PC cell_fall] | [libval $lib $c A PC rise_constraint 0 0 setup_rising] / [libval $lib $c A PC rise_constraint 0 0 hold_rising] | [libcap $lib $c A] | [libcap $lib $c PC] |"
        }
        lappend md "" "Setup and hold of A are at PC's rise, as for an edge-triggered stage; the rule that holds is A stable while PC is high (above). C(PC) is the charge PC delivers in its ramp over its amplitude (the Liberty's definition)." ""
    } else {
        lappend md "## Timing and input capacitance (Liberty, input transition [libpoint $tt st_tbl] on X)" ""
        lappend md "| corner | C(A) (fF) | C(A_N) (fF) | A→X rise (ns) | A_N→X fall (ns) |" "|---|---|---|---|---|"
        foreach {k name} $LIBS {
            set lib views/lib/hp12t_$name.lib
            lappend md "| $name | [libcap $lib $c A] | [libcap $lib $c A_N] | [libval $lib $c X A cell_rise] | [libval $lib $c X A_N cell_fall] |"
        }
        lappend md ""
    }
    lappend md "## VPWR energy per output flip (bench/flip_energy.sh, tt, extracted netlist with parasitics)" ""
    if {$role eq "entry"} {
        lappend md "Energy drawn from VPWR over the period of the flip, mean over the flips of that kind (rise: A, and so X at the next evaluation, goes to 1; fall: to 0; hold: no flip, per period), with A switched in PC's wait and $cload fF on each of X and X_N. X and X_N are charged from PC, not from VPWR: VPWR feeds only the static inverter nA = !A and the wells, so a falling A charges nA; negative: charge handed back to VPWR. Set-up: reports/flip_energy.md."
    } else {
        lappend md "Energy drawn from VPWR over the period of the flip, mean over the flips of that kind (rise: X goes to 1; fall: to 0; hold: no flip, per period), with A/A_N from a real hp12t__adbuf_1 on PC and $cload fF on X. A rising flip includes the $eload fJ that charge that load. A/A_N follow PC's ramps, which are slowest at the longest periods. \`make check\` gates each flip <= $limit fJ at $gated. Set-up: reports/flip_energy.md."
    }
    lappend md "" "| T (ns) | PC frequency (MHz) | rise (fJ) | fall (fJ) | hold (fJ per period) |" "|---|---|---|---|---|"
    foreach T [dict keys [dict get $F $c]] {
        lappend md "| $T | [format %g [expr {1000.0 / $T}]] | [get $F $c $T rise] | [get $F $c $T fall] | [get $F $c $T hold] |"
    }
    set fh [open $out/$c.md w]; puts $fh [join $md \n]; close $fh
    lappend sindex "| \[$c\]($c.md) | [dict get $statics $c short] | $w | $area | [get $F $c 1000 rise] / [get $F $c 1000 fall] |"
}
set fh [open $out/README.md w]
puts $fh "# hp12t datasheets\n"
puts $fh "One page per 2N-2N2P gate and per entry and exit cell (second table), written by \`tclsh bench/datasheets.tcl reports/datasheets\` (\`make reports\`)."
puts $fh "Mismatches: extracted capacitance and t_rise (5 fF) of X against X_N; NED over ordered code pairs at 10 fF, 1 MHz.\n"
puts $fh "| cell | function | width (µm) | area (µm²) | C mismatch | t_rise mismatch | energy NED (pairs) |"
puts $fh "|---|---|---|---|---|---|---|"
puts $fh [join $index \n]
puts $fh "\nEntry and exit cells (static parts on VPWR): VPWR energy per output flip at 1 MHz (T = 1000 ns), rise / fall.\n"
puts $fh "| cell | what | width (µm) | area (µm²) | VPWR per flip, rise / fall (fJ) |"
puts $fh "|---|---|---|---|---|"
puts $fh [join $sindex \n]
close $fh
puts "wrote [expr {[dict size $gates] + [dict size $statics]}] datasheets into $out"
