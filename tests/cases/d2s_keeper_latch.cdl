* Planted case (issue 20): the exit cell's old keeper latch, a copy of hp12t__d2s_1 before it was
* re-laid. A high pulls QN low against the fully-on keeper pfet MP2 (Q low): tests/contention.tcl
* and bench/flip_energy.sh must both fail it (tests/faults.sh, fault exit_latch_fights).
.subckt hp12t__d2s_1 A A_N X VGND VPWR VPB VNB
* set (A) and reset (A_N) pull-downs
XMN0 QN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
XMN3 Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
* holding latch of two minimum inverters: Q = !QN, QN = !Q
XMN1 Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Q QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XMN2 QN Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 QN Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
* output inverter X = !QN
XMN4 X QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP4 X QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
