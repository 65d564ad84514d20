# 2N-2N2P AO22/AOI22: X = (A1 & A2) | (B1 & B2), X_N = its complement, on PC. 10N + 2P.
# Function blocks: A1-A2 in series beside B1-B2 in series pull X_N low;
# (A1_N or A2_N) in series with (B1_N or B2_N) pull X low.
hp12t::cell_begin $::env(CELL) 30
hp12t::latch_pfet MP0 0.84 4 {PC X_N X}
hp12t::latch_pfet MP1 0.84 5 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {VGND A2 n1}
hp12t::device MN1 nfet 0.42 0.15 1 {n1 A1 X_N}
hp12t::device MN2 nfet 0.42 0.15 2 {X_N B1 n2}
hp12t::device MN3 nfet 0.42 0.15 3 {n2 B2 VGND}
hp12t::device MN4 nfet 0.42 0.15 4 {VGND X_N X}
hp12t::device MN5 nfet 0.42 0.15 5 {X_N X VGND}
hp12t::device MN6 nfet 0.42 0.15 6 {X A1_N n3}
hp12t::device MN7 nfet 0.42 0.15 7 {X A2_N n3}
hp12t::device MN8 nfet 0.42 0.15 8 {n3 B1_N VGND}
hp12t::device MN9 nfet 0.42 0.15 9 {n3 B2_N VGND}
hp12t::ad_finish {A1 A1_N A2 A2_N B1 B1_N B2 B2_N}
