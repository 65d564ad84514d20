* hp12t__adxor2_1: 2N-2N2P XOR2/XNOR2, X = A^B, X_N = !(A^B) on power clock PC
.subckt hp12t__adxor2_1 A A_N B B_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B_N + A_N.B: two series pairs in parallel, discharge X_N
XMF0 X_N A f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 f1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 X_N A_N f2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF3 f2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A.B + A_N.B_N: two series pairs in parallel, discharge X
XMG0 X A g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 g1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 X A_N g2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG3 g2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
