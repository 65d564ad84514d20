* hp12t__adbuf_4: 2N-2N2P buffer/inverter, quadruple drive, X = A, X_N = !A on power clock PC
* (every device of adbuf_2 twice, in parallel)
.subckt hp12t__adbuf_4 A A_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMP3 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
* F = A discharges X_N; !F = A_N discharges X
XMF0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMF1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMG0 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMG1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
.ends
