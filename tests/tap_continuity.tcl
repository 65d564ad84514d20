# Magic batch: extract tb_hp12t__inv_1 (tap | inv | tap) and write its netlist, to show
# that the tap cells alone tie the inverter's VPB to VPWR and VNB to VGND.
source [file join [file dirname [info script]] .. tcl arrays.tcl]
scalegrid 1 2
units internal
snap internal
cd $::env(OUT)
build_test_arrays hp12t__inv_1
load tb_hp12t__inv_1
extract do local
extract all
ext2spice lvs
ext2spice -o tap_continuity.spice
quit -noprompt
