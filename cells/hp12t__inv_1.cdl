* hp12t__inv_1: Y = !A (hand-written schematic)
.subckt hp12t__inv_1 A Y VGND VPWR VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
