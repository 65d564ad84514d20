# Static CMOS inverter, drive 2: Y = !A, 2 inv_1 device pairs in parallel (one slot each).
hp12t::cell_begin hp12t__inv_2 6
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A Y}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A Y}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND A Y}
hp12t::device MP1 pfet 0.84 0.15 1 {VPWR A Y}
hp12t::pin A input
hp12t::pin Y output
hp12t::route
hp12t::frame
