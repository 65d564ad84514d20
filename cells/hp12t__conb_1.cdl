* hp12t__conb_1: HI = 1 (pfet, gate on VGND), LO = 0 (nfet, gate on VPWR)
.subckt hp12t__conb_1 HI LO VGND VPWR VPB VNB
XMN0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
