# Tie cell: constant HI (pfet pull-up gated by LO) and LO (nfet pull-down gated by HI).
hp12t::cell_begin hp12t__conb_1 3
hp12t::device MN0 nfet 0.42 0.15 0 {VGND HI LO}
hp12t::device MP0 pfet 0.42 0.15 0 {HI LO VPWR}
hp12t::route
hp12t::pin HI output
hp12t::pin LO output
hp12t::frame
