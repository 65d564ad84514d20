# Routing: signals (PC0..PC3 among them, no clock tree) on met1..met4 over the li1 pins.
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose
detailed_route -output_drc $::env(OUT)/route_drc.rpt -droute_end_iter 64 -verbose 1
set ::route_violations [detailed_route_num_drvs]
check_antennas -report_file $::env(OUT)/antenna.rpt
set ::antenna_violations [ant::antenna_violation_count]
