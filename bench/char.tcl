# Liberty characteriser: tclsh bench/char.tcl CORNER OUT.lib
# Drives one ngspice session per corner on the Magic-extracted netlists with parasitics
# (build/ext/*.pex.spice) and writes the Liberty file of every row cell.
#
# 2N-2N2P gates and s2d_1 (a stage clocked by PC): PC is a trapezoid of period 4R (rise R,
# hold R, fall R, wait R); the second evaluation is measured, the first having taken the
# opposite code. Ideal inputs (true or complement rail at the PC amplitude) rise over R
# ending when PC starts to rise and fall over R after the hold.
#   rising_edge PC->X/X_N: cell_rise (PC 50% to output 50%), rise_transition (10-90%)
#   falling_edge:          cell_fall (PC falling 50% to output 50%), fall_transition =
#                          2 x (90% to 50%): the rail stops near |Vtp| and never reaches 10%
#   index_1 = PC 10-90% transition (0.8 R), index_2 = output load. Code 1 makes X rise, code
#   0 makes X_N rise (all true / all complement rails high for a positive-monotone gate; for
#   others the highest code with X = 1 and the lowest with X = 0); the rails that differ
#   between the two codes switch, the others stay low or pulse every cycle.
#   setup_rising: smallest lead of the input's 50% point over PC's rising 50% point, on a grid
#   of R/4, for which both codes still evaluate correctly (R = 5 ns, 5 fF);
#   hold_rising: smallest delay of the input's falling 50% point after PC's rising 50% point
#   for which they still do (outputs judged at the end of hold, 5.9 R). Energy per PC cycle
#   from PC's source; input (and PC) capacitance from the charge drawn while it rises.
#   _sec gates (a DC pin after PC): DC gets the discharge pulse of bench/model.sh `dcpulse`
#   for PC's own phase (K = 0, T = 4R: up at 3.375R, R/8 ramps, R/4 high, inside PC's wait);
#   its capacitance from the charge drawn while it rises; it has no timing arc (it only
#   empties rails that are already reset, and never moves while PC is above 0 V).
# Static cells (inv_*, buf_*) and d2s_1: input ramps (10-90% = index_1), loads = index_2;
#   delay 50%-50%, transitions 10-90%, input capacitance from input charge (d2s_1: A and A_N each through its own ammeter), internal
#   energy = supply energy - C_load V^2 (rising output) or supply energy (falling output),
#   leakage averaged over the input states. d2s_1's leakage instead from two instances that
#   hold what a 1 ns pulse on A (or A_N) set, with both rails low as between evaluations, averaged
#   over 20..40 ns: its weak input pfets let internal nodes settle for tens of ns after an edge.
set corner [lindex $argv 0]
set libfile [lindex $argv 1]
# the kit: $PDK (default sky130A) under $PDK_ROOT, as bench/kit.sh; one line and exit 2 if absent
set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
set spicelib [expr {[info exists ::env(PDK_ROOT)] ? "$::env(PDK_ROOT)/$pdk/libs.tech/combined/sky130.lib.spice" : ""}]
if {![file exists $spicelib]} { puts stderr "ERROR char.tcl: no kit '$pdk' under PDK_ROOT=[expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {(unset)}}]"; exit 2 }
array set corners {tt {tt 25 1.8 tt_025C_1v80} ss {ss 100 1.6 ss_100C_1v60} ff {ff -40 1.95 ff_n40C_1v95}}
if {![info exists corners($corner)]} { puts stderr "ERROR char.tcl: no models for corner '$corner' (known: tt ss ff)"; exit 2 }
lassign $corners($corner) lib temp V libname
set top [pwd]
set dir [file join $top build char $corner]
file delete -force $dir
file mkdir $dir
exec [file join $top bench spiceinit.sh] $dir

set R_IDX   {2.5 5 10}          ;# PC ramps 0-100%, ns (index_1 = 0.8 R)
set TS_IDX  {0.05 0.2 0.8}      ;# static input transitions 10-90%, ns
set C_IDX   {1 5 20}            ;# loads, fF (index_2 in pF)
# 2N-2N2P stages, their input pins and X function, from the Verilog models: every module
# hp12t__ad* (and s2d_1) with `always @(posedge PC) ... X <= EXPR;`. Pins are the module's
# inputs before PC, in port order; they must equal the extracted subckt's ports before PC.
# SEC(g) = 1 if the header has DC after PC (a _sec gate).
set fv [open [file join $top views hp12t.v]]; set vtext [read $fv]; close $fv
# X of gate g for input code k (bit i = the i-th true input of the header)
proc fx {g k} {
    set e $::FUNC($g); set i 0
    foreach p [lsearch -all -inline -not $::PINS($g) *_N] { regsub -all "\\m$p\\M" $e [expr {($k >> $i) & 1}] e; incr i }
    return [expr $e]
}
# is rail p (an input pin, true or _N) of gate g high in code k?
proc rail {g p k} {
    set i [lsearch [lsearch -all -inline -not $::PINS($g) *_N] [string map {_N {}} $p]]
    return [expr {(($k >> $i) & 1) != [string match *_N $p]}]
}
set GATES {}
foreach mod [split [string map {endmodule \x01} $vtext] \x01] {
    if {![regexp {module hp12t__(ad[a-z0-9_]+|s2d_1)\s*\(} $mod -> g]} continue
    if {![regexp {\(\s*input\s+([A-Za-z0-9_,\s]+?)\s*,\s*PC\s*,\s*(DC\s*,\s*)?output} $mod -> ins dc]} {
        puts stderr "ERROR: views/hp12t.v: hp12t__$g: no 'input ..., PC, [DC,] output' header"; exit 1
    }
    if {![regexp {posedge PC\)\s*begin\s+X\s*<=\s*([^;]+);} $mod -> fn]} {
        puts stderr "ERROR: views/hp12t.v: hp12t__$g: no 'X <= ...;' in the posedge PC block"; exit 1
    }
    set pins [lmap p [split $ins ,] {string trim $p}]
    set sub [file join $top build ext hp12t__$g.pex.spice]
    if {![file exists $sub]} { puts stderr "ERROR: $sub missing (run make)"; exit 1 }
    set fs [open $sub]; set st [read $fs]; close $fs
    set SEC($g) [expr {$dc ne ""}]
    set pcdc [expr {$SEC($g) ? "PC DC" : "PC"}]
    if {![regexp -line "^\\.subckt hp12t__$g (.*) $pcdc X X_N VGND VPWR VPB VNB\\s*\$" $st -> sp] || [join $sp] ne [join $pins]} {
        puts stderr "ERROR: hp12t__$g: subckt ports in $sub differ from views/hp12t.v inputs '$pins' $pcdc X X_N VGND VPWR VPB VNB"; exit 1
    }
    lappend GATES $g
    set PINS($g) $pins
    set FUNC($g) [string trim $fn]
    # the measured codes: "code 1" = the highest input code with X = 1, "code 0" = the lowest
    # with X = 0 (all true rails high / all complement rails high for a positive-monotone gate);
    # each is measured after an evaluation of the other, so the rising rail starts reset
    set CODE($g,1) {}; set CODE($g,0) {}
    set n [llength [lsearch -all -not $pins *_N]]
    for {set k [expr {(1 << $n) - 1}]} {$k >= 0} {incr k -1} { if {[fx $g $k] && $CODE($g,1) eq {}} { set CODE($g,1) $k } }
    for {set k 0} {$k < (1 << $n)} {incr k} { if {![fx $g $k] && $CODE($g,0) eq {}} { set CODE($g,0) $k } }
    if {$CODE($g,1) eq {} || $CODE($g,0) eq {}} { puts stderr "ERROR: hp12t__$g: X = $fn is constant"; exit 1 }
}
if {[llength $GATES] == 0} { puts stderr "ERROR: no 2N-2N2P gates found in views/hp12t.v"; exit 1 }
set STATIC  {inv_1 inv_2 inv_4 buf_1 buf_2 buf_4 d2s_1}
set SWEEP_S {4 3 2 1 0 -1 -2}  ;# setup: input 50% leads PC 50% by k*R/4 (R = 5 ns run)
set SWEEP_H {8 6 4 3 2 1 0}    ;# hold: input falls k*R/4 after PC 50%
proc kname {k} { return [string map {- m} $k] }

proc inputs {g} { return $::PINS($g) }
proc fmt {x} { return [format %.4g $x] }

# ---- the decks --------------------------------------------------------------------------
# char.cir: the table instances and static cells, run once per table index; sh1.cir, sh2.cir,
# ...: the setup/hold sweep instances of SH_GATES gates each, circuits that the same ngspice
# session loads (source) after those runs, simulates once at R = 5 ns and removes again, so
# that the many sweep instances are not carried through the other runs and no circuit is large
# (all of them in one circuit held 3.6 GB).
set SH_GATES 6
proc deck_head {f cells} {
    global corner lib top temp V
    puts $f "* hp12t characterisation, corner $corner"
    puts $f ".lib $::spicelib $lib"
    foreach c $cells { puts $f ".include $top/build/ext/hp12t__$c.pex.spice" }
    puts $f ".temp $temp\n.option gmin=1e-15\n.param V=$V R=5n TS=0.25n S=5n H=10n"
    puts $f "VPWR vpwr 0 {V}"
    puts $f ".save v(pc)"
    # PC: rise 4R..5R, hold, fall 6R..7R. Input (true rail of code 1): rise ends at 4R - (S - R)
    # (S = lead of input 50% over PC 50%), falls with its 50% point at 4.5R + H.
    puts $f "VPC pc 0 PULSE(0 {V} 0 {R} {R} {R} {4*R})"
    # DC of the _sec gates: bench/model.sh `dcpulse 0 4R`, inside PC's wait 3R..4R
    puts $f "VDC dc 0 PULSE(0 {V} {3.375*R} {R/8} {R/8} {R/4} {4*R})"
    # the first evaluation (PC rising 0..R) takes the opposite code from vinb, so that the
    # measured second evaluation starts from a reset rail as in steady operation
    puts $f "VINB vinb 0 PWL(0 {V} {1.5*R} {V} {2.5*R} 0)"
    # s2d_1's static input must hold through the first hold: it falls after PC does
    puts $f "VINS vins 0 PWL(0 {V} {3*R} {V} {3.5*R} 0)"
}
proc vin {f name S H} { puts $f "V$name $name 0 PWL(0 0 {3.5*R - $S} 0 {4.5*R - $S} {V} {4*R + $H} {V} {5*R + $H} 0)" }
set f [open [file join $dir char.cir] w]
deck_head $f [concat $GATES $STATIC]
vin $f vin R 2*R
# static input: rises at 1 ns, falls at 4 ns, each over TS/0.8 (0-100%)
puts $f "VS sin 0 PWL(0 0 1n 0 {1n + TS/0.8} {V} 4n {V} {4n + TS/0.8} 0)"
puts $f "VSB sinb 0 PWL(0 {V} 1n {V} {1n + TS/0.8} 0 4n 0 {4n + TS/0.8} {V})"
puts $f ".save v(sin)"
# one instance of gate g for a code, driven from node src; the first input pin of table instance
# (code 1, 5 fF) goes through ammeter Vq_<id> for the input charge
proc ad_instance {f g code c id src} {
    set pins {}; set q 0
    set now $::CODE($g,$code); set before $::CODE($g,[expr {!$code}])
    foreach p [inputs $g] {
        # a rail high in the measured code follows the input source, one high in the code
        # before follows vinb (vins for s2d_1), one high in both follows both, else ground
        set hn [rail $g $p $now]; set hb [rail $g $p $before]
        set node [expr {$hn ? $src : ($hb ? ($g eq "s2d_1" ? "vins" : "vinb") : 0)}]
        if {$hn && $hb} { set node b_${id}_$p; puts $f "B$node $node 0 V = v(vinb) + v($src)" }
        if {$id eq "${g}_1_5" && $hn && !$hb && !$q} { puts $f "Vq_$id $src q_$id 0"; set node q_$id; set q 1 }
        lappend pins $node
    }
    if {$id eq "${g}_1_5" && !$q} { puts stderr "ERROR: hp12t__$g: no input rail switches between its codes"; exit 1 }
    puts $f "Vp_$id pc pc_$id 0"
    if {$::SEC($g)} { puts $f "Vdc_$id dc dc_$id 0"; lappend pins pc_$id dc_$id } else { lappend pins pc_$id }
    puts $f "X_$id [join $pins] x_$id xn_$id 0 vpwr vpwr 0 hp12t__$g"
    # keep only what is measured (every node of every instance took 5 GB a session)
    puts $f ".save v(x_$id) v(xn_$id) i(Vp_$id)[expr {$q ? " i(Vq_$id)" : ""}][expr {$::SEC($g) ? " i(Vdc_$id)" : ""}]"
    puts $f "Cx_$id x_$id 0 ${c}f\nCxn_$id xn_$id 0 ${c}f"
}
foreach g $GATES { foreach code {1 0} { foreach c $C_IDX { ad_instance $f $g $code $c ${g}_${code}_$c vin } } }
set SH {}   ;# sweep circuit file, its gates, ...
for {set i 0} {$i < [llength $GATES]} {incr i $SH_GATES} {
    set part [lrange $GATES $i [expr {$i + $SH_GATES - 1}]]
    set name sh[expr {$i / $SH_GATES + 1}].cir
    lappend SH $name $part
    set fs [open [file join $dir $name] w]
    deck_head $fs $part
    foreach k $SWEEP_S { vin $fs vs[kname $k] "$k*R/4" 2*R }
    foreach k $SWEEP_H { vin $fs vh[kname $k] R "$k*R/4" }
    foreach g $part {
        foreach code {1 0} {
            foreach k $SWEEP_S { ad_instance $fs $g $code 5 s[kname $k]_${g}_$code vs[kname $k] }
            foreach k $SWEEP_H { ad_instance $fs $g $code 5 h[kname $k]_${g}_$code vh[kname $k] }
        }
    }
    puts $fs ".end"
    close $fs
}
foreach g $STATIC {
    foreach c $C_IDX {
        set id ${g}_$c
        set vin [expr {$c == 5 ? "q_$id" : "sin"}]
        if {$c == 5} { puts $f "Vq_$id sin q_$id 0" }
        puts $f "Vd_$id vpwr vdd_$id 0"
        if {$g eq "d2s_1"} {
            # A_N through its own ammeter as well: each pin's capacitance from its own charge
            set vinb [expr {$c == 5 ? "qn_$id" : "sinb"}]
            if {$c == 5} { puts $f "Vqn_$id sinb qn_$id 0"; puts $f ".save i(Vqn_$id)" }
            puts $f "X_$id $vin $vinb y_$id 0 vdd_$id vdd_$id 0 hp12t__$g"
        } else {
            puts $f "X_$id $vin y_$id 0 vdd_$id vdd_$id 0 hp12t__$g"
        }
        puts $f "Cy_$id y_$id 0 ${c}f"
        puts $f ".save v(y_$id) i(Vd_$id)[expr {$c == 5 ? " i(Vq_$id)" : ""}]"
    }
}
# d2s_1 holding: a 1 ns pulse on A (h1) or on A_N (h0), then both rails low
puts $f "VPH ph 0 PWL(0 0 1n 0 1.1n {V} 2n {V} 2.1n 0)"
foreach hd {h1 h0} pins {"ph 0" "0 ph"} {
    puts $f "Vd_$hd vpwr vdd_$hd 0\nX_$hd $pins y_$hd 0 vdd_$hd vdd_$hd 0 hp12t__d2s_1\nCy_$hd y_$hd 0 5f\n.save i(Vd_$hd)"
}

set h [expr {$V / 2}]; set lo [expr {0.1 * $V}]; set hi [expr {0.9 * $V}]
puts $f ".control"
set run 0
# one run per table index; steps of at most 10 ps: at the printing step alone (R/100) the static
# cells' fastest arcs at ff (about 30 ps) came out up to 16% short of bench/arc.sh's
foreach R $R_IDX TS $TS_IDX {
    incr run
    puts $f "alterparam R=${R}n\nalterparam TS=${TS}n\nreset"
    puts $f "tran [expr {$R / 100.0}]n [expr {8 * $R}]n 0 10p"
    foreach g $GATES {
        foreach code {1 0} {
            foreach c $C_IDX {
                set id ${g}_${code}_$c
                set o [expr {$code ? "x_$id" : "xn_$id"}]
                set m "${run}_$id"
                set t2 td=[expr {3.9 * $R}]n
                puts $f "meas tran cr_$m trig v(pc) val=$h $t2 rise=1 targ v($o) val=$h $t2 rise=1"
                puts $f "meas tran rt_$m trig v($o) val=$lo $t2 rise=1 targ v($o) val=$hi $t2 rise=1"
                puts $f "meas tran cf_$m trig v(pc) val=$h $t2 fall=1 targ v($o) val=$h $t2 fall=1"
                puts $f "meas tran ft_$m trig v($o) val=$hi $t2 fall=1 targ v($o) val=$h $t2 fall=1"
                if {$c == 5} {
                    puts $f "let p_$m = v(pc) * i(Vp_$id)"
                    puts $f "meas tran e_$m integ p_$m from=[expr {4 * $R}]n to=[expr {8 * $R}]n"
                    puts $f "meas tran qpc_$m integ i(Vp_$id) from=[expr {4 * $R}]n to=[expr {5 * $R}]n"
                    if {$code == 1} { puts $f "meas tran q_$m integ i(Vq_$id) from=[expr {3 * $R}]n to=[expr {4.5 * $R}]n" }
                    if {$code == 1 && $SEC($g)} { puts $f "meas tran qdc_$m integ i(Vdc_$id) from=[expr {3.25 * $R}]n to=[expr {3.625 * $R}]n" }
                }
            }
        }
    }
    foreach g $STATIC {
        foreach c $C_IDX {
            set id ${g}_$c; set m "${run}_$id"
            set first [expr {[string match inv_* $g] ? "fall" : "rise"}]
            set second [expr {[string match inv_* $g] ? "rise" : "fall"}]
            # edge 1 at 1 ns (input rises), edge 2 at 4 ns (input falls)
            foreach {edge in_dir out_dir t0 t1} [list 1 rise $first 0.5 3.5 2 fall $second 3.5 7] {
                puts $f "meas tran d${edge}_$m trig v(sin) val=$h $in_dir=1 targ v(y_$id) val=$h td=${t0}n $out_dir=1"
                if {$out_dir eq "rise"} {
                    puts $f "meas tran t${edge}_$m trig v(y_$id) val=$lo td=${t0}n rise=1 targ v(y_$id) val=$hi td=${t0}n rise=1"
                } else {
                    puts $f "meas tran t${edge}_$m trig v(y_$id) val=$hi td=${t0}n fall=1 targ v(y_$id) val=$lo td=${t0}n fall=1"
                }
                if {$c == 5} {
                    puts $f "meas tran w${edge}_$m integ i(Vd_$id) from=${t0}n to=${t1}n"
                }
            }
            if {$c == 5} {
                puts $f "meas tran q_$m integ i(Vq_$id) from=0.5n to=3.5n"
                # d2s_1: A_N rises with edge 2 (4 ns)
                if {$g eq "d2s_1"} { puts $f "meas tran qn_$m integ i(Vqn_$id) from=3.5n to=7n" }
                puts $f "meas tran l1_$m avg i(Vd_$id) from=3n to=3.9n"
                puts $f "meas tran l0_$m avg i(Vd_$id) from=7n to=[expr {8 * $R}]n"
            }
        }
    }
    if {$run == 2} { foreach hd {h1 h0} { puts $f "meas tran l${hd}_$run avg i(Vd_$hd) from=20n to=[expr {8 * $R}]n" } }
}
# the setup/hold sweep (R = 5 ns, outputs judged at the end of hold, 5.9 R), circuit by circuit
puts $f "destroy all\nremcirc"
foreach {name part} $SH {
    puts $f "source $name"
    puts $f "tran 0.05n 31n"
    foreach g $part {
        foreach code {1 0} {
            foreach {kind ks} [list s $SWEEP_S h $SWEEP_H] {
                foreach k $ks {
                    set id $kind[kname $k]_${g}_$code
                    puts $f "meas tran ok_$id find v([expr {$code ? "x" : "xn"}]_$id) at=29.5n"
                    puts $f "meas tran nk_$id find v([expr {$code ? "xn" : "x"}]_$id) at=29.5n"
                }
            }
        }
    }
    puts $f "destroy all\nremcirc"
}
puts $f "quit\n.endc\n.end"
close $f

# ---- run and parse ------------------------------------------------------------------------
cd $dir
if {[catch {exec ngspice -b char.cir < /dev/null >& ngspice.log} err]} {
    if {![file exists ngspice.log]} { puts stderr "ERROR: ngspice did not run: $err"; exit 1 }
}
set M [dict create]
set fh [open ngspice.log]
foreach line [split [read $fh] \n] {
    if {[regexp {^([a-z0-9_.]+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { dict set M $k $v }
}
close $fh
cd $top
proc val {key} {
    global M
    set key [string tolower $key]
    if {![dict exists $M $key]} { puts stderr "ERROR: measurement $key missing (build/char/$::corner/ngspice.log)"; exit 1 }
    return [dict get $M $key]
}

# ---- Liberty ------------------------------------------------------------------------------
proc table {name tmpl rows} {
    set s "                $name ($tmpl) {\n                    values ("
    set r {}
    foreach row $rows { lappend r "\"[join [lmap x $row {fmt $x}] {, }]\"" }
    append s "[join $r ", \\\n                            "]);\n                }\n"
    return $s
}
proc ns {x} { return [expr {$x * 1e9}] }
proc ad_table {g code what} {
    global R_IDX C_IDX
    set rows {}
    foreach R $R_IDX {
        set run [expr {[lsearch $R_IDX $R] + 1}]
        lappend rows [lmap c $C_IDX { ns [val ${what}_${run}_${g}_${code}_$c] }]
    }
    return $rows
}
proc st_table {g what} {
    global TS_IDX C_IDX
    set rows {}
    foreach TS $TS_IDX {
        set run [expr {[lsearch $TS_IDX $TS] + 1}]
        lappend rows [lmap c $C_IDX { ns [val ${what}_${run}_${g}_$c] }]
    }
    return $rows
}
# smallest offset (in ns) of the sweep at which both codes are still right
proc constraint {kind g} {
    global SWEEP_S SWEEP_H V
    set best {}
    foreach k [expr {$kind eq "s" ? $SWEEP_S : $SWEEP_H}] {
        set good 1
        foreach code {1 0} {
            set id $kind[kname $k]_${g}_$code
            if {!([val ok_$id] > $V / 2 && [val nk_$id] < $V / 2)} { set good 0 }
        }
        if {!$good} break
        set best [expr {5.0 * $k / 4}]
    }
    if {$best eq {}} { puts stderr "ERROR: $g fails at the nominal setup/hold"; exit 1 }
    return $best
}
proc cell_area {name} {
    set f [open build/lef/$name.lef]; set t [read $f]; close $f
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $t -> w hh
    return [format %.4f [expr {$w * $hh}]]
}

set L "/* hp12t Liberty, corner $libname, written by bench/char.tcl from ngspice on\n"
append L "   Magic-extracted netlists with parasitics (sky130 models '$lib', $temp C, $V V).\n"
append L "   Delays 50%-50%, transitions 10%-90%; 2N-2N2P: index_1 = PC 10-90% transition,\n"
append L "   setup/hold on an R/4 grid at R = 5 ns, 5 fF; energy per PC cycle as PC internal power;\n"
append L "   2N-2N2P fall_transition = 2 x (90% to 50%), as a reset rail stops near |Vtp|.\n"
append L "   Numbers are printed to 4 significant digits. */\n"
append L "library (hp12t_$libname) {\n"
append L "    delay_model : table_lookup;\n    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n"
append L "    current_unit : \"1mA\";\n    capacitive_load_unit (1, pf);\n    leakage_power_unit : \"1nW\";\n"
append L "    pulling_resistance_unit : \"1kohm\";\n"
append L "    nom_process : 1;\n    nom_temperature : $temp;\n    nom_voltage : $V;\n"
append L "    operating_conditions ($libname) { process : 1; temperature : $temp; voltage : $V; }\n"
append L "    default_operating_conditions : $libname;\n"
foreach t {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} { append L "    $t : 50;\n" }
append L "    slew_lower_threshold_pct_rise : 10;\n    slew_lower_threshold_pct_fall : 10;\n"
append L "    slew_upper_threshold_pct_rise : 90;\n    slew_upper_threshold_pct_fall : 90;\n    slew_derate_from_library : 1;\n"
append L "    default_cell_leakage_power : 0;\n    default_fanout_load : 1;\n    default_inout_pin_cap : 0;\n"
append L "    default_input_pin_cap : 0;\n    default_output_pin_cap : 0;\n    default_leakage_power_density : 0;\n"
set cidx [join [lmap c $C_IDX {fmt [expr {$c / 1000.0}]}] {, }]
append L "    lu_table_template (pc_tbl) {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n"
append L "        index_1 (\"[join [lmap r $R_IDX {fmt [expr {0.8 * $r}]}] {, }]\");\n        index_2 (\"$cidx\");\n    }\n"
append L "    lu_table_template (st_tbl) {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n"
append L "        index_1 (\"[join [lmap t $TS_IDX {fmt $t}] {, }]\");\n        index_2 (\"$cidx\");\n    }\n"

# 2N-2N2P stages
foreach g $GATES {
    set fn $FUNC($g)
    set cin [expr {[val q_2_${g}_1_5] / $V * 1e12}]
    set e [expr {([val e_2_${g}_1_5] + [val e_2_${g}_0_5]) / 2 * 1e12}]
    set cpc [expr {([val qpc_2_${g}_1_5] + [val qpc_2_${g}_0_5]) / 2 / $V * 1e12}]
    set su [constraint s $g]; set ho [constraint h $g]
    append L "    cell (hp12t__$g) {\n        area : [cell_area hp12t__$g];\n"
    append L "        ff (IQ, IQN) { clocked_on : \"PC\"; next_state : \"$fn\"; }\n"
    append L "        pin (PC) {\n            direction : input;\n            clock : true;\n"
    append L "            /* charge drawn during the PC ramp / amplitude, 5 fF loads */\n            capacitance : [fmt $cpc];\n"
    append L "            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */\n"
    append L "            internal_power () {\n                rise_power (scalar) { values (\"[fmt $e]\"); }\n                fall_power (scalar) { values (\"0\"); }\n            }\n        }\n"
    if {$SEC($g)} {
        append L "        pin (DC) {\n            direction : input;\n"
        append L "            /* discharge pulse inside PC's wait: empties X and X_N to VGND while PC is low;\n"
        append L "               no timing arc. Charge drawn during the DC ramp / amplitude, 5 fF loads */\n"
        append L "            capacitance : [fmt [expr {[val qdc_2_${g}_1_5] / $V * 1e12}]];\n        }\n"
    }
    foreach p [inputs $g] {
        append L "        pin ($p) {\n            direction : input;\n            capacitance : [fmt $cin];\n"
        foreach {tt v} [list setup_rising $su hold_rising $ho] {
            append L "            timing () {\n                related_pin : \"PC\";\n                timing_type : $tt;\n"
            append L "                rise_constraint (scalar) { values (\"[fmt $v]\"); }\n                fall_constraint (scalar) { values (\"[fmt $v]\"); }\n            }\n"
        }
        append L "        }\n"
    }
    foreach {pin fnq code} {X IQ 1 X_N IQN 0} {
        append L "        pin ($pin) {\n            direction : output;\n            function : \"$fnq\";\n"
        append L "            timing () {\n                related_pin : \"PC\";\n                timing_type : rising_edge;\n"
        append L [table cell_rise pc_tbl [ad_table $g $code cr]]
        append L [table rise_transition pc_tbl [ad_table $g $code rt]]
        append L "            }\n            timing () {\n                related_pin : \"PC\";\n                timing_type : falling_edge;\n"
        append L [table cell_fall pc_tbl [ad_table $g $code cf]]
        append L [table fall_transition pc_tbl [lmap row [ad_table $g $code ft] {lmap x $row {expr {2 * $x}}}]]
        append L "            }\n        }\n"
    }
    append L "    }\n"
}

# static cells
foreach g $STATIC {
    set cin [expr {[val q_2_${g}_5] / $V * 1e12}]
    set leak [expr {($g eq "d2s_1" ? [val lh1_2] + [val lh0_2] : [val l1_2_${g}_5] + [val l0_2_${g}_5]) / 2 * $V * 1e9}]
    append L "    cell (hp12t__$g) {\n        area : [cell_area hp12t__$g];\n        cell_leakage_power : [fmt $leak];\n"
    switch -glob $g {
        inv_* { set ins {A}; set fn "!A"; set out Y; set sense negative_unate }
        buf_* { set ins {A}; set fn "A"; set out X; set sense positive_unate }
        d2s_1 { set ins {A A_N}; set fn ""; set out X; set sense positive_unate }
    }
    foreach p $ins {
        # each pin from the charge drawn through its own ammeter while it rises
        set cp [expr {$p eq "A_N" ? [val qn_2_${g}_5] / $V * 1e12 : $cin}]
        append L "        pin ($p) {\n            direction : input;\n            capacitance : [fmt $cp];\n        }\n"
    }
    append L "        pin ($out) {\n            direction : output;\n"
    if {$fn ne ""} { append L "            function : \"$fn\";\n" }
    # edge 1: input rises; edge 2: input falls (for d2s_1 edge 2 is A_N rising)
    set e1 [expr {[string match inv_* $g] ? "fall" : "rise"}]; set e2 [expr {[string match inv_* $g] ? "rise" : "fall"}]
    set w1 [expr {[val w1_2_${g}_5] * $V * 1e12}]; set w2 [expr {[val w2_2_${g}_5] * $V * 1e12}]
    set cl [expr {5e-15 * $V * $V * 1e12}]
    set i1 [expr {$e1 eq "rise" ? $w1 - $cl : $w1}]; set i2 [expr {$e2 eq "rise" ? $w2 - $cl : $w2}]
    if {$g eq "d2s_1"} {
        append L "            timing () {\n                related_pin : \"A\";\n                timing_sense : positive_unate;\n"
        append L [table cell_rise st_tbl [st_table $g d1]] [table rise_transition st_tbl [st_table $g t1]] "            }\n"
        append L "            timing () {\n                related_pin : \"A_N\";\n                timing_sense : negative_unate;\n"
        append L [table cell_fall st_tbl [st_table $g d2]] [table fall_transition st_tbl [st_table $g t2]] "            }\n"
    } else {
        append L "            timing () {\n                related_pin : \"A\";\n                timing_sense : $sense;\n"
        append L [table cell_$e1 st_tbl [st_table $g d1]] [table ${e1}_transition st_tbl [st_table $g t1]]
        append L [table cell_$e2 st_tbl [st_table $g d2]] [table ${e2}_transition st_tbl [st_table $g t2]] "            }\n"
    }
    append L "            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */\n"
    append L "            internal_power () {\n                related_pin : \"[lindex $ins 0]\";\n"
    append L "                ${e1}_power (scalar) { values (\"[fmt $i1]\"); }\n                ${e2}_power (scalar) { values (\"[fmt $i2]\"); }\n            }\n"
    append L "        }\n    }\n"
}

# cells without timing
append L "    cell (hp12t__conb_1) {\n        area : [cell_area hp12t__conb_1];\n"
append L "        pin (HI) { direction : output; function : \"1\"; }\n        pin (LO) { direction : output; function : \"0\"; }\n    }\n"
foreach c {tap_1 fill_1 fill_2 fill_4 decap_6} {
    append L "    cell (hp12t__$c) {\n        area : [cell_area hp12t__$c];\n        dont_use : true;\n"
    if {$c eq "tap_1"} { append L "        is_physical_only : true;\n" }
    append L "    }\n"
}
append L "}\n"
set tmp $libfile.tmp
set fo [open $tmp w]; puts -nonewline $fo $L; close $fo
file rename -force $tmp $libfile
