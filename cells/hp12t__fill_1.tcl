# Filler, 1 site(s): rails, well and implants only.
hp12t::cell_begin hp12t__fill_1 1
set hp12t::C(class) "CORE SPACER"
hp12t::frame
