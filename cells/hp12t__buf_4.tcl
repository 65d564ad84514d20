# Static CMOS buffer, drive 4: see hp12t__buf_2.tcl (the name sets the drive).
source [file join [file dirname [info script]] hp12t__buf_2.tcl]
