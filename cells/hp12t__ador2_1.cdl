* hp12t__ador2_1: 2N-2N2P OR2/NOR2, X = A|B, X_N = !(A|B) on power clock PC
.subckt hp12t__ador2_1 A A_N B B_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A + B: parallel, discharges X_N
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N.B_N: series A_N (top), B_N (bottom) discharges X
XMN4 X A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 n1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
