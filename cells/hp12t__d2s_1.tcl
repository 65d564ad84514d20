# Exit cell: dual-rail A/A_N (2N-2N2P, on its phase) -> static X = A on VPWR, held through
# all four phases. A high pulls QN low (set), A_N high pulls Q low (reset); a latch of two
# minimum inverters (the W = 0.84 set/reset nfets overpower their W = 0.42 pfets) holds Q/QN while both rails are low; X = !QN.
hp12t::cell_begin hp12t__d2s_1 15
hp12t::device MN0 nfet 0.84 0.15 0 {VGND A QN}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND QN Q}
hp12t::device MP1 pfet 0.42 0.15 1 {VPWR QN Q}
hp12t::device MN2 nfet 0.42 0.15 2 {QN Q VGND}
hp12t::device MP2 pfet 0.42 0.15 2 {QN Q VPWR}
hp12t::device MN3 nfet 0.84 0.15 3 {VGND A_N Q}
hp12t::device MN4 nfet 0.42 0.15 4 {VGND QN X}
hp12t::device MP4 pfet 0.84 0.15 4 {VPWR QN X}
hp12t::pin A input
hp12t::pin A_N input
hp12t::pin X output
hp12t::route
hp12t::frame
