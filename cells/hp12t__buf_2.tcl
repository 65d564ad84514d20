# Static CMOS buffer, drive n (the name's last digit): X = A; an inv_1-sized first stage (inner
# node n1) drives n parallel inv_1-sized output pairs, one slot each. Also the source of
# hp12t__buf_4.tcl.
set n [string index $::env(CELL) end]
hp12t::cell_begin $::env(CELL) [expr {3 * ($n + 1)}]
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A n1}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A n1}
for {set k 1} {$k <= $n} {incr k} {
    hp12t::device MN$k nfet 0.42 0.15 $k {VGND n1 X}
    hp12t::device MP$k pfet 0.84 0.15 $k {VPWR n1 X}
}
hp12t::pin A input
hp12t::pin X output
hp12t::route
hp12t::frame
