# Static CMOS inverter, drive n (the name's last digit): Y = !A, n inv_1-sized device pairs in
# parallel, one slot each. Also the source of hp12t__inv_4.tcl.
set n [string index $::env(CELL) end]
hp12t::cell_begin $::env(CELL) [expr {3 * $n}]
for {set k 0} {$k < $n} {incr k} {
    hp12t::device MN$k nfet 0.42 0.15 $k {VGND A Y}
    hp12t::device MP$k pfet 0.84 0.15 $k {VPWR A Y}
}
hp12t::pin A input
hp12t::pin Y output
hp12t::route
hp12t::frame
