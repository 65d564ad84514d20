* hp12t__ado21a_1: 2N-2N2P OA21/OAI21, X = (A1|A2)&B1, X_N = its complement on power clock PC
.subckt hp12t__ado21a_1 A1 A1_N A2 A2_N B1 B1_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = (A1 + A2).B1: parallel A1, A2 in series with B1, discharges X_N
XMF0 X_N A1 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 X_N A2 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 f1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A1_N.A2_N + B1_N: series A1_N-A2_N in parallel with B1_N, discharges X
XMG0 X A1_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 g1 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 X B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
