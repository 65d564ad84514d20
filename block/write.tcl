# Outputs: routed DEF and ODB, the power-aware netlist for LVS (no tap or fill: they hold
# no devices), and the figures for reports/block.md.
write_def $::env(OUT)/$::env(TOP).def
write_db $::env(OUT)/$::env(TOP).odb
set skip {}
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        if {[string match hp12t__tap_* [$m getName]] || [string match hp12t__fill_* [$m getName]]} { lappend skip [$m getName] }
    }
}
write_verilog -include_pwr_gnd -remove_cells $skip $::env(OUT)/$::env(TOP).pwr.v
# row utilisation: every placed cell but the fillers (filler_placement names them FILLER_; taps count) over the core's rows
set dbu [[ord::get_db] getDbuPerMicron]
set cells 0; set fillers 0; set used 0.0; set core 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if {[string match FILLER_* [$inst getName]]} { incr fillers; continue }
    incr cells
    set used [expr {$used + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
foreach row [[ord::get_db_block] getRows] {
    set b [$row getBBox]
    set core [expr {$core + double([$b dx]) * [$b dy] / $dbu / $dbu}]
}
puts "fillers $fillers"
puts [format "block %s: %d cells (taps included, fillers not), utilisation %.1f%%, route violations %d, antenna violations %d" \
    $::env(TOP) $cells [expr {100.0 * $used / $core}] $::route_violations $::antenna_violations]
