# Well tap: the library's only well and substrate ties (nwell to VPWR, substrate to VGND).
# Two sites wide so that each tie's implant stays inside the cell.
hp12t::cell_begin hp12t__tap_1 2
set hp12t::C(class) "CORE WELLTAP"
hp12t::well_ties
hp12t::frame 1
