# Write the SITE LEF of the template: tclsh tcl/site_lef.tcl OUT.lef
source [file join [file dirname [info script]] .. tech template.tcl]
set f [open [lindex $argv 0] w]
puts $f "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"
puts $f "SITE $hp12t::tpl::site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [format %.3f $hp12t::tpl::site_w] BY [format %.3f $hp12t::tpl::cell_h] ;\nEND $hp12t::tpl::site\n\nEND LIBRARY"
close $f
