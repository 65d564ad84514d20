# Filler, 4 site(s): rails, well and implants only.
hp12t::cell_begin hp12t__fill_4 4
set hp12t::C(class) "CORE SPACER"
hp12t::frame
