* hp12t__decap_6: tie pair (hi, lo) holding the gates of two MOS capacitors
.subckt hp12t__decap_6 VGND VPWR VPB VNB
XMN0 lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XMN1 VGND hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.5 m=1
XMP1 VPWR lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.5 m=1
.ends
