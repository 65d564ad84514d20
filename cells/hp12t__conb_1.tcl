# Tie cell: HI from a pfet whose gate sits on VGND, LO from an nfet whose gate sits on
# VPWR; the two devices are in separate slots so each gate lane reaches its rail.
hp12t::cell_begin hp12t__conb_1 6
hp12t::device MN0 nfet 0.42 0.15 0 {VGND VPWR LO}
hp12t::device MP1 pfet 0.42 0.15 1 {VPWR VGND HI}
hp12t::pin HI output
hp12t::pin LO output
hp12t::route
hp12t::frame
