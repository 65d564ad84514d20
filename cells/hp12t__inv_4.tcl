# Static CMOS inverter, drive 4: Y = !A, 4 inv_1 device pairs in parallel (one slot each).
hp12t::cell_begin hp12t__inv_4 12
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A Y}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A Y}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND A Y}
hp12t::device MP1 pfet 0.84 0.15 1 {VPWR A Y}
hp12t::device MN2 nfet 0.42 0.15 2 {VGND A Y}
hp12t::device MP2 pfet 0.84 0.15 2 {VPWR A Y}
hp12t::device MN3 nfet 0.42 0.15 3 {VGND A Y}
hp12t::device MP3 pfet 0.84 0.15 3 {VPWR A Y}
hp12t::pin A input
hp12t::pin Y output
hp12t::route
hp12t::frame
