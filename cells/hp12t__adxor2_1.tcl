# 2N-2N2P XOR2/XNOR2: X = A ^ B, X_N = its complement (XNOR), on PC. 10N + 2P.
# Function blocks, the same shape on both sides so that X and X_N see alike networks:
# A-B_N in series beside A_N-B in series pull X_N low (A ^ B);
# A-B in series beside A_N-B_N in series pull X low (A xnor B).
# Devices on the same input sit side by side, so that no input's met1 spans the cell.
hp12t::cell_begin $::env(CELL) 30
hp12t::latch_pfet MP0 0.84 4 {PC X_N X}
hp12t::latch_pfet MP1 0.84 5 {X_N X PC}
hp12t::device MN0 nfet 0.42 0.15 0 {n1 B_N VGND}
hp12t::device MN1 nfet 0.42 0.15 1 {X_N A n1}
hp12t::device MN2 nfet 0.42 0.15 2 {X A n3}
hp12t::device MN3 nfet 0.42 0.15 3 {n3 B VGND}
hp12t::device MN4 nfet 0.42 0.15 4 {VGND X_N X}
hp12t::device MN5 nfet 0.42 0.15 5 {X_N X VGND}
hp12t::device MN6 nfet 0.42 0.15 6 {VGND B n2}
hp12t::device MN7 nfet 0.42 0.15 7 {n2 A_N X_N}
hp12t::device MN8 nfet 0.42 0.15 8 {X A_N n4}
hp12t::device MN9 nfet 0.42 0.15 9 {n4 B_N VGND}
hp12t::ad_finish {A A_N B B_N}
