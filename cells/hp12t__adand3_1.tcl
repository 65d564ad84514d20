# 2N-2N2P AND3/NAND3: X = A & B & C, X_N = !(A & B & C), evaluated on PC. 8N + 2P.
# Function blocks: A, B, C in series pull X_N low; A_N or B_N or C_N (parallel) pull X low.
hp12t::cell_begin $::env(CELL) 24
hp12t::latch_pfet MP0 0.84 3 {PC X_N X}
hp12t::latch_pfet MP1 0.84 4 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {VGND C n2}
hp12t::device MN1 nfet 0.42 0.15 1 {n2 B n1}
hp12t::device MN2 nfet 0.42 0.15 2 {n1 A X_N}
hp12t::device MN3 nfet 0.42 0.15 3 {VGND X_N X}
hp12t::device MN4 nfet 0.42 0.15 4 {X_N X VGND}
hp12t::device MN5 nfet 0.42 0.15 5 {X A_N VGND}
hp12t::device MN6 nfet 0.42 0.15 6 {X B_N VGND}
hp12t::device MN7 nfet 0.42 0.15 7 {X C_N VGND}
hp12t::ad_finish {A A_N B B_N C C_N}
