# 2N-2N2P buffer/inverter, quadruple drive: X = A, X_N = !A on PC. Two hp12t__adbuf_2 device
# sets in parallel, the second mirrored about the cell's middle so that like nets meet there
# (latch pfets 2 x 1.40 um, nfets 2 x 0.70 um): 8N + 4P in 24 sites.
hp12t::cell_begin $::env(CELL) 24
set pf {1 {PC X_N X} 2 {X_N X PC}}
set nf {0 {VGND A X_N} 1 {VGND X_N X} 2 {X_N X VGND} 3 {X A_N VGND}}
set i 0
foreach {s t} $pf {
    hp12t::latch_pfet MP[incr i] 1.40 $s $t
    hp12t::latch_pfet MP[incr i] 1.40 [expr {7 - $s}] [lreverse $t]
}
foreach {s t} $nf {
    hp12t::device MN[incr i] nfet 0.70 0.15 $s $t
    hp12t::device MN[incr i] nfet 0.70 0.15 [expr {7 - $s}] [lreverse $t]
}
hp12t::ad_finish {A A_N}
