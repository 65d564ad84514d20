# Exit cell: dual-rail A/A_N (2N-2N2P, on its phase) -> static X = A on VPWR, held through
# all four phases. The latch is two static CMOS NOR gates, QN = !(A | Q) and Q = !(A_N | QN):
# the input that pulls a node down also cuts that node's pull-up (MP_A, MP_AN in series), so no
# pull-up ever fights a pull-down (the old keeper latch burned ~2 pJ a flip at 1 MHz while its
# nfet overpowered a fully-on keeper). The input pfets are weak (L = 0.75 um): what flows while a
# slow rail passes between the two thresholds is limited by them. X = !QN.
hp12t::cell_begin hp12t__d2s_1 15
hp12t::device MN_X  nfet 0.42 0.15 0 {X QN VGND}
hp12t::device MP_X  pfet 0.42 0.15 0 {X QN VPWR}
hp12t::device MN_A  nfet 0.42 0.15 1 {VGND A QN}
hp12t::device MP_A  pfet 0.42 0.75 1 {VPWR A n1}
hp12t::device MN_Q  nfet 0.42 0.15 2 {QN Q VGND}
hp12t::device MP_Q  pfet 0.42 0.15 2 {n1 Q QN}
hp12t::device MN_AN nfet 0.42 0.15 3 {VGND A_N Q}
hp12t::device MP_AN pfet 0.42 0.75 3 {VPWR A_N n2}
hp12t::device MN_QN nfet 0.42 0.15 4 {Q QN VGND}
hp12t::device MP_QN pfet 0.42 0.15 4 {n2 QN Q}
hp12t::pin A input
hp12t::pin A_N input
hp12t::pin X output
hp12t::route
hp12t::frame
