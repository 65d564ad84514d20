# Static CMOS buffer, drive 2: X = A; an inv_1-sized first stage (inner node n1) drives
# 2 parallel output pairs of inv_1's size (one slot each).
hp12t::cell_begin hp12t__buf_2 9
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A n1}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A n1}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND n1 X}
hp12t::device MP1 pfet 0.84 0.15 1 {VPWR n1 X}
hp12t::device MN2 nfet 0.42 0.15 2 {VGND n1 X}
hp12t::device MP2 pfet 0.84 0.15 2 {VPWR n1 X}
hp12t::pin A input
hp12t::pin X output
hp12t::route
hp12t::frame
