# hp12t block flow, plain OpenROAD: one file a step, as ORFS platforms do.
# Environment: NETLIST (structural Verilog of hp12t cells), TOP, OUT (a folder under build/),
# UTIL (target cell utilisation in percent). Run from the repository root:
#   openroad -exit -no_init block/run.tcl
# Every step prints one line "step NAME S s" so reports/block.md can give its run time.
set ::step_t0 [clock milliseconds]
proc step {name} {
    source [file join [file dirname [info script]] $name.tcl]
    set t [clock milliseconds]
    puts [format "step %s %.1f s" $name [expr {($t - $::step_t0) / 1000.0}]]
    set ::step_t0 $t
}
file mkdir $::env(OUT)
foreach s {floorplan tapcell pdn place route sta write} { step $s }
