# Magic batch: make the damaged copies under $OUT/<fault>/ (each folder already holds copies
# of the clean .mag files), with GDS, LVS netlist and parasitic netlist of the damaged cell.
#   spacing: inv_1, an li1 bar 0.10 um from the A and Y lanes (li.3 asks 0.17)
#   contact: inv_1, the only licon of MN0's drain diffusion removed (that node is cut off Y)
#   float:   adbuf_1, the only licon of cross-coupled MN2 on X_N removed, so X_N floats in hold
#   swap:    adand2_1, the pin labels A and B swapped: A now drives the lower device of the
#            series stack (an asymmetric cell: the function is the same, the circuit is not)
#   swap_ao21: ada21o_1, the pin labels A1 and B1 swapped (tests/faults.sh edits the .mag):
#            B1 now drives the series stack with A2, so the function changes
source [file join [file dirname [info script]] .. tcl hp12t.tcl]
scalegrid 1 2
units internal
snap internal
proc um {x} { hp12t::u $x }
proc cut_ndiff_contact {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase ndiffc
    paint ndiff
}
foreach {fault cell} {spacing hp12t__inv_1 contact hp12t__inv_1 float hp12t__adbuf_1 swap hp12t__adand2_1 swap_ao21 hp12t__ada21o_1} {
    cd $::env(OUT)/$fault
    load $cell
    switch $fault {
        spacing { hp12t::paint_box li [um 0.875] [um 1.5] [um 0.965] [um 1.8] }
        contact { cut_ndiff_contact 0.825 0.36 0.995 0.78 }
        float   { cut_ndiff_contact 3.145 0.36 3.315 0.78 }
        swap - swap_ao21 { # tests/faults.sh swapped the label texts in the .mag file
        }
    }
    save $cell
    gds write $cell.gds
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    ext2spice default
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $cell.pex.spice
}
quit -noprompt
