* hp12t__d2s_1: exit cell, dual-rail A/A_N -> static X = A on VPWR, held in all phases
.subckt hp12t__d2s_1 A A_N X VGND VPWR VPB VNB
* QN = NOR(A, Q): A pulls QN down and cuts its pull-up; the weak A pfet (L = 0.75) sits at VPWR
XMN_A QN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN_Q QN Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP_A n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 m=1
XMP_Q QN Q n1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
* Q = NOR(A_N, QN)
XMN_AN Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN_QN Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP_AN n2 A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 m=1
XMP_QN Q QN n2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
* output inverter X = !QN
XMN_X X QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP_X X QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
