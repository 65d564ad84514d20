* hp12t__adand3_1: 2N-2N2P AND3/NAND3, X = A&B&C, X_N = !(A&B&C) on power clock PC
.subckt hp12t__adand3_1 A A_N B B_N C C_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B.C: series A, B, C discharges X_N
XMF0 X_N A f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 f1 B f2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 f2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N + B_N + C_N: parallel, discharges X
XMG0 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 X C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
