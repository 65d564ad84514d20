# OpenSTA on the routed block: parasitics extracted from the routed wires (sky130hd RCX rules),
# PC0..PC3 as four clocks of period PERIOD ns shifted by a quarter period each, and DC0..DC3
# (the discharge pulses of the _sec cells, where the netlist has those ports) as four more.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $::env(OUT)/$::env(TOP).spef
read_spef $::env(OUT)/$::env(TOP).spef
set T $::env(PERIOD)
source block/clocks.tcl
# the PC nets are routed wires from the pins: propagate the clocks through their extracted RC,
# and print each PC net's load
set_propagated_clock [all_clocks]
for {set k 0} {$k < 4} {incr k} { report_net -digits 4 PC$k }
foreach n $::dc_clocks { report_net -digits 4 $n }
# static inputs change at PC3's rise, in PC0's wait (the entry cell is transparent while PC0
# is high), as in tests/sta.tcl
foreach p [all_inputs] {
    if {![regexp {^(PC|DC)[0-3]$} [get_full_name $p]]} { set_input_delay -clock PC3 0 $p }
}
set_load 0.005 [all_outputs]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set ::setup_slack [worst_slack -max]
set ::hold_slack [worst_slack -min]
# timed endpoints (setup, hold): without clocks nothing is timed and the slack is 1e30
set ns [llength [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1]]
set nh [llength [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1]]
puts [format "sta worst setup slack %.3f ns, worst hold slack %.3f ns at T = %s ns, timed endpoints %d %d" $::setup_slack $::hold_slack $T $ns $nh]
