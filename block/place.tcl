# Placement: global, legal, then the library's decap and fill cells close every row.
global_placement -density [expr {$::env(UTIL) / 100.0 + 0.05}]
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement {hp12t__decap_6 hp12t__fill_4 hp12t__fill_2 hp12t__fill_1}
# the decaps just placed hold devices: tie their power pins like every other cell's
global_connect
check_placement -verbose
