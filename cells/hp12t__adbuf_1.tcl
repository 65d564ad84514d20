# 2N-2N2P buffer/inverter: X = A, X_N = !A, evaluated on PC.
# Latch: pfets from PC to X/X_N (gates cross-coupled) and cross-coupled nfets to VGND.
# Function blocks: A pulls X_N low, A_N pulls X low. 4N + 2P.
# Also the source of hp12t__adbuf_lvt_1 (the name selects the latch pfet flavour).
hp12t::cell_begin $::env(CELL) 12
hp12t::latch_pfet MP0 0.84 1 {PC X_N X}
hp12t::latch_pfet MP1 0.84 2 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A X_N}
hp12t::device MN1 nfet 0.42 0.15 1 {VGND X_N X}
hp12t::device MN2 nfet 0.42 0.15 2 {X_N X VGND}
hp12t::device MN3 nfet 0.42 0.15 3 {X A_N VGND}
hp12t::ad_finish {A A_N}
