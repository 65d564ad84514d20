* hp12t library CDL: cells/<cell>.cdl of every cell, joined by make
* hp12t__ada211o_1: 2N-2N2P AO211/AOI211, X = (A1&A2)|B1|C1, X_N = its complement on power clock PC
.subckt hp12t__ada211o_1 A1 A1_N A2 A2_N B1 B1_N C1 C1_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A1.A2 + B1 + C1: series A1-A2, B1 and C1 in parallel, discharge X_N
XMF0 X_N A1 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 f1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 X_N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF3 X_N C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = (A1_N + A2_N).B1_N.C1_N: parallel A1_N, A2_N in series with B1_N and C1_N, discharge X
XMG0 X A1_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 X A2_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 g1 B1_N g2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG3 g2 C1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__ada21o_1: 2N-2N2P AO21/AOI21, X = (A1&A2)|B1, X_N = its complement on power clock PC
.subckt hp12t__ada21o_1 A1 A1_N A2 A2_N B1 B1_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A1.A2 + B1: series A1-A2 in parallel with B1, discharges X_N
XMF0 X_N A1 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 f1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 X_N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = (A1_N + A2_N).B1_N: parallel A1_N, A2_N in series with B1_N, discharges X
XMG0 X A1_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 X A2_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 g1 B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__ada22o_1: 2N-2N2P AO22/AOI22, X = (A1&A2)|(B1&B2), X_N = its complement on power clock PC
.subckt hp12t__ada22o_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A1.A2 + B1.B2: two series pairs in parallel, discharge X_N
XMF0 X_N A1 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 f1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 X_N B1 f2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF3 f2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = (A1_N + A2_N).(B1_N + B2_N): two parallel pairs in series, discharge X
XMG0 X A1_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 X A2_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 g1 B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG3 g1 B2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adand2_1: 2N-2N2P AND2/NAND2, X = A&B, X_N = !(A&B) on power clock PC
.subckt hp12t__adand2_1 A A_N B B_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B: series A (top), B (bottom) discharges X_N
XMN1 X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N + B_N: parallel, discharges X
XMN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adand2_lvt_1: 2N-2N2P AND2/NAND2 with lvt latch pfets, X = A&B, X_N = !(A&B) on power clock PC
.subckt hp12t__adand2_lvt_1 A A_N B B_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B: series A (top), B (bottom) discharges X_N
XMN1 X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N + B_N: parallel, discharges X
XMN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adand2_lvt_sec_1: leak-resistant 2N-2N2P (lvt latch pfets) AND2/NAND2, X = A&B, X_N = !(A&B) on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__adand2_lvt_sec_1 A A_N B B_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B: series A (top), B (bottom) discharges X_N
XMN1 X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N + B_N: parallel, discharges X
XMN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* dummies: a dead-end node on the rising rail in the codes where n1 is not on it
XMY0 X_N A_N y0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
XMY1 X A y1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adand2_sec_1: leak-resistant 2N-2N2P AND2/NAND2, X = A&B, X_N = !(A&B) on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__adand2_sec_1 A A_N B B_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A.B: series A (top), B (bottom) discharges X_N
XMN1 X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N + B_N: parallel, discharges X
XMN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* dummies: a dead-end node on the rising rail in the codes where n1 is not on it
XMY0 X_N A_N y0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
XMY1 X A y1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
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
* hp12t__adbuf_1: 2N-2N2P buffer/inverter, X = A, X_N = !A on power clock PC
.subckt hp12t__adbuf_1 A A_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* function blocks: F = A discharges X_N, !F = A_N discharges X
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adbuf_2: 2N-2N2P buffer/inverter, double drive, X = A, X_N = !A on power clock PC
.subckt hp12t__adbuf_2 A A_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
* F = A discharges X_N; !F = A_N discharges X
XMF0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMG0 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
.ends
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
* hp12t__adbuf_lvt_1: 2N-2N2P buffer/inverter with lvt latch pfets, X = A, X_N = !A on power clock PC
.subckt hp12t__adbuf_lvt_1 A A_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* function blocks: F = A discharges X_N, !F = A_N discharges X
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adbuf_lvt_sec_1: leak-resistant 2N-2N2P (lvt latch pfets) buffer/inverter, X = A, X_N = !A on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__adbuf_lvt_sec_1 A A_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* function blocks: F = A discharges X_N, !F = A_N discharges X
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adbuf_sec_1: leak-resistant 2N-2N2P buffer/inverter, X = A, X_N = !A on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__adbuf_sec_1 A A_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* function blocks: F = A discharges X_N, !F = A_N discharges X
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__adbuf_sec_2: leak-resistant 2N-2N2P buffer/inverter, double drive, X = A, X_N = !A on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__adbuf_sec_2 A A_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=1
XMN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN2 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
* function blocks: F = A discharges X_N, !F = A_N discharges X
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=1
.ends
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
* hp12t__ado22a_1: 2N-2N2P OA22/OAI22, X = (A1|A2)&(B1|B2), X_N = its complement on power clock PC
.subckt hp12t__ado22a_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = (A1 + A2).(B1 + B2): two parallel pairs in series, discharge X_N
XMF0 X_N A1 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF1 X_N A2 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF2 f1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMF3 f1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A1_N.A2_N + B1_N.B2_N: two series pairs in parallel, discharge X
XMG0 X A1_N g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG1 g1 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG2 X B1_N g2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMG3 g2 B2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__ador2_1: 2N-2N2P OR2/NOR2, X = A|B, X_N = !(A|B) on power clock PC
.subckt hp12t__ador2_1 A A_N B B_N PC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A + B: parallel, discharges X_N
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N.B_N: series A_N (top), B_N (bottom) discharges X
XMN4 X A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 n1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__ador2_sec_1: leak-resistant 2N-2N2P OR2/NOR2, X = A|B, X_N = !(A|B) on power clock PC;
* DC (a pulse inside PC's wait) discharges both rails
.subckt hp12t__ador2_sec_1 A A_N B B_N PC DC X X_N VGND VPWR VPB VNB
* latch: pfets from PC, cross-coupled; cross-coupled nfets to ground
XMP0 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP1 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* F = A + B: parallel, discharges X_N
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* !F = A_N.B_N: series A_N (top), B_N (bottom) discharges X
XMN4 X A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 n1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* dummies: a dead-end node on the rising rail in the codes where n1 is not on it
XMY0 X_N A_N y0 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
XMY1 X A y1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
* discharge: both rails to ground while DC is high
XMD0 X DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMD1 X_N DC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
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
* hp12t__buf_1: X = A, two inverters through inner node n1 (hand-written schematic)
.subckt hp12t__buf_1 A X VGND VPWR VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__buf_2: X = A, an inv_1-sized stage into n1, then 2 parallel output pairs (hand-written schematic)
.subckt hp12t__buf_2 A X VGND VPWR VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__buf_4: X = A, an inv_1-sized stage into n1, then 4 parallel output pairs (hand-written schematic)
.subckt hp12t__buf_4 A X VGND VPWR VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__conb_1: HI = 1 (pfet, gate on VGND), LO = 0 (nfet, gate on VPWR)
.subckt hp12t__conb_1 HI LO VGND VPWR VPB VNB
XMN0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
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
* hp12t__decap_6: tie pair (hi, lo) holding the gates of two MOS capacitors
.subckt hp12t__decap_6 VGND VPWR VPB VNB
XMN0 lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XMN1 VGND hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.5 m=1
XMP1 VPWR lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.5 m=1
.ends
* hp12t__fill_1: no devices; rails and wells only
.subckt hp12t__fill_1 VGND VPWR VPB VNB
.ends
* hp12t__fill_2: no devices; rails and wells only
.subckt hp12t__fill_2 VGND VPWR VPB VNB
.ends
* hp12t__fill_4: no devices; rails and wells only
.subckt hp12t__fill_4 VGND VPWR VPB VNB
.ends
* hp12t__inv_1: Y = !A (hand-written schematic)
.subckt hp12t__inv_1 A Y VGND VPWR VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__inv_2: Y = !A, 2 parallel nfet/pfet pairs of inv_1's size (hand-written schematic)
.subckt hp12t__inv_2 A Y VGND VPWR VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__inv_4: Y = !A, 4 parallel nfet/pfet pairs of inv_1's size (hand-written schematic)
.subckt hp12t__inv_4 A Y VGND VPWR VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends
* hp12t__s2d_1: entry cell, static A -> 2N-2N2P X = A, X_N = !A on power clock PC
.subckt hp12t__s2d_1 A PC X X_N VGND VPWR VPB VNB
* static inverter on VPWR: nA = !A
XMN0 nA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP0 nA A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
* 2N-2N2P stage
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XMN2 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 X_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN4 X nA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
* hp12t__tap_1: well and substrate ties only; the wells are the rails' nets
.subckt hp12t__tap_1 VGND VPWR
.ends
