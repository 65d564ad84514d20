# Datasheet of every 2N-2N2P gate: tclsh bench/datasheets.tcl OUTDIR
# Writes OUTDIR/<cell>.md, OUTDIR/<cell>.png (KLayout rendering of build/gds/<cell>.gds) and
# OUTDIR/README.md (the index). Every figure is read from a file a command of the repo made:
#   function, pins        views/hp12t.v (the Verilog model)
#   width, area           views/lef/<cell>.lef (SIZE)
#   delays, setup/hold    views/lib/hp12t_{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib
#   balance, energy       build/reports/energy.tsv      (bench/energy.sh)
#   kit comparison        build/reports/kit_energy.tsv  (bench/kit_energy.sh)
#   buffer drive at ss    build/reports/drive.md        (bench/drive.sh)
# It stops (non-zero, naming the file) when one of them is missing, before writing anything.
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh bench/datasheets.tcl OUTDIR"; exit 2 }
set top [pwd]
set LIBS {tt tt_025C_1v80 ss ss_100C_1v60 ff ff_n40C_1v95}
set need [list views/hp12t.v build/reports/energy.tsv build/reports/kit_energy.tsv build/reports/drive.md]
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

# ---- Liberty: one table entry (tests/libval.tcl) ----------------------------------------------
proc libval {lib cell pin rel table {row 1} {col 1} {ttype ""}} {
    if {[catch {exec tclsh tests/libval.tcl $lib $cell $pin $rel $table $row $col $ttype} v]} { return "n/a" }
    return $v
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
    lappend md "" "## Energy per PC cycle drawn from PC (fJ, tt; bench/energy.sh)" ""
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
    lappend md "Our gate's rows are energy per PC cycle drawn from PC over the same ordered pairs." ""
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
set fh [open $out/README.md w]
puts $fh "# hp12t datasheets\n"
puts $fh "One page per 2N-2N2P gate, written by \`tclsh bench/datasheets.tcl reports/datasheets\` (\`make reports\`)."
puts $fh "Mismatches: extracted capacitance and t_rise (5 fF) of X against X_N; NED over ordered code pairs at 10 fF, 1 MHz.\n"
puts $fh "| cell | function | width (µm) | area (µm²) | C mismatch | t_rise mismatch | energy NED (pairs) |"
puts $fh "|---|---|---|---|---|---|---|"
puts $fh [join $index \n]
close $fh
puts "wrote [dict size $gates] datasheets into $out"
