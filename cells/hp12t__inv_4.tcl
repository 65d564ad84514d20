# Static CMOS inverter, drive 4: see hp12t__inv_2.tcl (the name sets the drive).
source [file join [file dirname [info script]] hp12t__inv_2.tcl]
