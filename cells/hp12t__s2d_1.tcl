# Entry cell: static single-rail A (VPWR domain) -> dual-rail X = A, X_N = !A on PC.
# A static inverter on VPWR makes nA; A and nA then drive a 2N-2N2P buffer stage.
hp12t::cell_begin hp12t__s2d_1 15
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A nA}
hp12t::device MP0 pfet 0.84 0.15 0 {VPWR A nA}
hp12t::latch_pfet MP1 0.84 2 {PC X_N X}
hp12t::latch_pfet MP2 0.84 3 {X_N X PC}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND A X_N}
hp12t::device MN2 nfet 0.42 0.15 2 {VGND X_N X}
hp12t::device MN3 nfet 0.42 0.15 3 {X_N X VGND}
hp12t::device MN4 nfet 0.42 0.15 4 {X nA VGND}
hp12t::ad_finish {A}
