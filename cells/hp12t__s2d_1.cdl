* hp12t__s2d_1: entry cell, static A -> 2N-2N2P X = A, X_N = !A on power clock PC
.subckt hp12t__s2d_1 A PC X X_N VGND VPWR VPB VNB
* static inverter on VPWR: nA = !A
XMN0 nA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 nA A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
* 2N-2N2P stage
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN4 X nA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
