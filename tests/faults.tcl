# Magic batch: make the damaged copies of hp12t__inv_1 in $OUT/spacing and $OUT/contact.
#   spacing: an li1 bar 0.10 um from the A and Y lanes (li.3 asks 0.17)
#   contact: the only licon of MN0's drain diffusion removed (that node is cut off Y)
source [file join [file dirname [info script]] .. tcl hp12t.tcl]
scalegrid 1 2
units internal
snap internal
proc um {x} { hp12t::u $x }
foreach fault {spacing contact} {
    cd $::env(OUT)/$fault
    load hp12t__inv_1
    if {$fault eq "spacing"} {
        hp12t::paint_box li [um 0.875] [um 1.5] [um 0.965] [um 1.8]
    } else {
        box values [um 0.825] [um 0.36] [um 0.995] [um 0.78]
        erase ndiffc
        paint ndiff
    }
    save hp12t__inv_1
    gds write hp12t__inv_1.gds
    extract all
    ext2spice lvs
    ext2spice -o hp12t__inv_1.lvs.spice
}
quit -noprompt
