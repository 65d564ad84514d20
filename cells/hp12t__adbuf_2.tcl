# 2N-2N2P buffer/inverter, double drive: X = A, X_N = !A on PC, as hp12t__adbuf_1 with every
# device wider (latch pfets 1.40 um, nfets 0.70 um), same 12 sites. 4N + 2P.
hp12t::cell_begin $::env(CELL) 12
hp12t::latch_pfet MP0 1.40 1 {PC X_N X}
hp12t::latch_pfet MP1 1.40 2 {X_N X PC}
hp12t::device MN0 nfet 0.70 0.15 0 {VGND A X_N}
hp12t::device MN1 nfet 0.70 0.15 1 {VGND X_N X}
hp12t::device MN2 nfet 0.70 0.15 2 {X_N X VGND}
hp12t::device MN3 nfet 0.70 0.15 3 {X A_N VGND}
hp12t::ad_finish {A A_N}
