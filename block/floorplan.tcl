# Floorplan: the sky130hd tech LEF, the hp12t SITE and cell LEFs and Liberty from views/,
# a square-ish core of SITE hp12t rows sized so the netlist's cells fill UTIL percent of
# it (taps come on top), a margin of two rows and ten sites around it, the sky130hd routing
# tracks, and the pins.
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef views/hp12t_site.lef
foreach f [lsort [glob views/lef/hp12t__*.lef]] { read_lef $f }
read_liberty views/lib/hp12t_tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set dbu [[ord::get_db] getDbuPerMicron]
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set sw 0.46; set rh 4.08
set core [expr {$area / ($::env(UTIL) / 100.0)}]
set rows [expr {max(1, int(round(sqrt($core) / $rh)))}]
set w [expr {ceil($core / ($rows * $rh) / $sw) * $sw}]
set mx [expr {10 * $sw}]; set my [expr {2 * $rh}]
initialize_floorplan -site hp12t -die_area [list 0 0 [expr {$w + 2 * $mx}] [expr {$rows * $rh + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $w}] [expr {$my + $rows * $rh}]]
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
