* hp12t__inv_2: Y = !A, 2 parallel nfet/pfet pairs of inv_1's size (hand-written schematic)
.subckt hp12t__inv_2 A Y VGND VPWR VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
