# 2N-2N2P AND2/NAND2: X = A & B, X_N = !(A & B), evaluated on PC. 6N + 2P.
# Function blocks: A and B in series pull X_N low; A_N or B_N (parallel) pull X low.
# Also the source of hp12t__adand2_lvt_1 (the name selects the latch pfet flavour).
hp12t::cell_begin $::env(CELL) 18
hp12t::latch_pfet MP0 0.84 2 {PC X_N X}
hp12t::latch_pfet MP1 0.84 3 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {VGND B n1}
hp12t::device MN1 nfet 0.42 0.15 1 {n1 A X_N}
hp12t::device MN2 nfet 0.42 0.15 2 {VGND X_N X}
hp12t::device MN3 nfet 0.42 0.15 3 {X_N X VGND}
hp12t::device MN4 nfet 0.42 0.15 4 {X A_N VGND}
hp12t::device MN5 nfet 0.42 0.15 5 {X B_N VGND}
hp12t::ad_finish {A A_N B B_N}
