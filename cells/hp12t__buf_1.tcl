# Static CMOS buffer, drive 1: X = A (two inverters; the inner node is n1).
hp12t::cell_begin hp12t__buf_1 6
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A n1}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A n1}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND n1 X}
hp12t::device MP1 pfet 0.84 0.15 1 {VPWR n1 X}
hp12t::pin A input
hp12t::pin X output
hp12t::route
hp12t::frame
