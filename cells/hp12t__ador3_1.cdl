* hp12t__ador3_1: 2N-2N2P OR3/NOR3, X = A|B|C, X_N = !(A|B|C) on power clock PC
.subckt hp12t__ador3_1 A A_N B B_N C C_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A + B + C: parallel, discharges X_N
XMF0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 X_N C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N.B_N.C_N: series, discharges X
XMG0 X A_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 g1 B_N g2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 g2 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
