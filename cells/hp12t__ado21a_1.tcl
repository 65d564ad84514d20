# 2N-2N2P OA21/OAI21: X = (A1 | A2) & B1, X_N = its complement, evaluated on PC. 8N + 2P.
# Function blocks: (A1 or A2) in series with B1 pull X_N low;
# A1_N-A2_N in series, B1_N beside them, pull X low.
hp12t::cell_begin $::env(CELL) 24
hp12t::latch_pfet MP0 0.84 3 {PC X_N X}
hp12t::latch_pfet MP1 0.84 4 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {n1 A1 X_N}
hp12t::device MN1 nfet 0.42 0.15 1 {n1 A2 X_N}
hp12t::device MN2 nfet 0.42 0.15 2 {VGND B1 n1}
hp12t::device MN3 nfet 0.42 0.15 3 {VGND X_N X}
hp12t::device MN4 nfet 0.42 0.15 4 {X_N X VGND}
hp12t::device MN5 nfet 0.42 0.15 5 {X B1_N VGND}
hp12t::device MN6 nfet 0.42 0.15 6 {X A1_N n2}
hp12t::device MN7 nfet 0.42 0.15 7 {n2 A2_N VGND}
hp12t::ad_finish {A1 A1_N A2 A2_N B1 B1_N}
