# Filler, 2 site(s): rails, well and implants only.
hp12t::cell_begin hp12t__fill_2 2
set hp12t::C(class) "CORE SPACER"
hp12t::frame
