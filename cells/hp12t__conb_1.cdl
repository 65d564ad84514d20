* hp12t__conb_1: HI = 1, LO = 0; each tie transistor is gated by the other output
.subckt hp12t__conb_1 HI LO VGND VPWR VPB VNB
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
