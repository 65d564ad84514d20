# hp12t template: fixed once for the whole library. Every cell generator reads these
# values through hp12t::um; no cell may redefine any of them. Lengths in microns.
namespace eval hp12t::tpl {
    variable lib        hp12t
    variable site       hp12t
    variable site_w     0.46     ;# SITE width = pin grid pitch
    variable track      0.34     ;# horizontal track pitch (sky130hd met1 pitch)
    variable ntracks    12
    variable cell_h     4.08     ;# 12 tracks
    variable rail_w     0.48     ;# met1 VGND/VPWR, centred on the bottom/top cell edge
    variable rail_li_w  0.17     ;# li1 under each rail, centred on the edge
    variable nwell_y    2.04     ;# nwell from here to the top edge, in every cell
    variable nwell_ext  0.19     ;# nwell runs this far past the left and right edges, so a pfet at
                                 ;# the end of a row keeps its 0.18 um nwell enclosure (diff/tap.8)
    variable implant_y  2.04     ;# nsdm below, psdm above, in every cell
    variable tap_implant_h 0.90  ;# tap cell only: psdm island at VGND, nsdm above it
    variable pin_x0     0.23     ;# pins and lanes on x = pin_x0 + k*site_w
    variable track_y0   0.17     ;# met1 tracks on y = track_y0 + k*track
    variable ndiff_y    0.36     ;# bottom edge of every nfet diffusion
    variable pdiff_y    3.70     ;# top edge of every pfet diffusion
    variable lvtn_top   3.89     ;# lvt cells: LVTN band from nwell_y to here (0.38 across VPWR)
    variable slot_sites 3        ;# one device per slot: source lane, gate lane, drain lane
    variable pc_track   6        ;# met1 track index (y = 0.17 + 6*0.34 = 2.21) of the PC net
    variable first_track 1       ;# signal tracks 1..10; 0 and 11 are under the rails
    variable last_track 10
}
