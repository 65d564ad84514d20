# Decoupling capacitor, 6 sites: a tie pair (slot 0) drives the gates of a wide nfet
# (gate HI, channel on VGND) and a wide pfet (gate LO, channel on VPWR) in slot 1.
hp12t::cell_begin hp12t__decap_6 6
hp12t::device MN0 nfet 0.42 0.15 0 {VGND HI LO}
hp12t::device MP0 pfet 0.42 0.15 0 {HI LO VPWR}
hp12t::device MN1 nfet 0.76 0.50 1 {VGND HI VGND}
hp12t::device MP1 pfet 0.76 0.50 1 {VPWR LO VPWR}
hp12t::route
hp12t::frame
