# OpenSTA: read one Liberty corner, time the four-phase pipeline (tests/cases/pipeline_sta.v)
# with PC0..PC3 as four clocks shifted by 90 degrees at period $::env(PERIOD) ns (DC0..DC3 as
# four more), and print the reports and one figures line for tests/sta.sh: the worst setup and
# hold slack and the timed endpoints of each (with no clock nothing is timed and the slack is 1e30).
# CLOCKS (default block/clocks.tcl) names the clock file: the suite plants an empty one.
read_liberty $::env(LIB)
read_verilog tests/cases/pipeline_sta.v
link_design pipeline
set T $::env(PERIOD)
source [expr {[info exists ::env(CLOCKS)] ? $::env(CLOCKS) : "block/clocks.tcl"}]
# static inputs change at PC3's rise (7T/8), in PC0's wait: the entry cell is transparent
# while PC0 is high, so its input may only move while PC0 is low
set_input_delay -clock PC3 0 [get_ports {a b c}]
set_load 0.005 [all_outputs]
report_clock_properties
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
set ws [worst_slack -max]
set wh [worst_slack -min]
# timed endpoints: one path end each, setup and hold
set ns [llength [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1]]
set nh [llength [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1]]
puts [format "sta worst setup slack %.3f ns on %d endpoints, worst hold slack %.3f ns on %d at T = %s ns" $ws $ns $wh $nh $T]
exit
