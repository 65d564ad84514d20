* hp12t__buf_4: X = A, an inv_1-sized stage into n1, then 4 parallel output pairs (hand-written schematic)
.subckt hp12t__buf_4 A X VGND VPWR VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
