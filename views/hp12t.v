// hp12t behavioural models. `timescale 1ps/1ps; integer specify delays (ps), typical corner
// tt_025C_1v80, A->out at 50% with 5 fF load, from bench/static.sh (the static_tt_specify lines of reports/signoff.md).
`timescale 1ps/1ps
`default_nettype none
`celldefine

module hp12t__inv_1 (input A, output Y
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign Y = !A;
  specify (A => Y) = (61, 61); endspecify
endmodule

module hp12t__buf_1 (input A, output X
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign X = A;
  specify (A => X) = (102, 102); endspecify
endmodule

module hp12t__inv_2 (input A, output Y
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign Y = !A;
  specify (A => Y) = (49, 49); endspecify
endmodule

module hp12t__inv_4 (input A, output Y
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign Y = !A;
  specify (A => Y) = (41, 41); endspecify
endmodule

module hp12t__buf_2 (input A, output X
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign X = A;
  specify (A => X) = (106, 106); endspecify
endmodule

module hp12t__buf_4 (input A, output X
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign X = A;
  specify (A => X) = (131, 131); endspecify
endmodule

module hp12t__conb_1 (output HI, output LO
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

// Physical-only cells: no logic.
module hp12t__tap_1 (
`ifdef USE_POWER_PINS
  inout VGND, VPWR
`endif
); endmodule
module hp12t__fill_1 (
`ifdef USE_POWER_PINS
  inout VGND, VPWR, VPB, VNB
`endif
); endmodule
module hp12t__fill_2 (
`ifdef USE_POWER_PINS
  inout VGND, VPWR, VPB, VNB
`endif
); endmodule
module hp12t__fill_4 (
`ifdef USE_POWER_PINS
  inout VGND, VPWR, VPB, VNB
`endif
); endmodule
module hp12t__decap_6 (
`ifdef USE_POWER_PINS
  inout VGND, VPWR, VPB, VNB
`endif
); endmodule

// ---- 2N-2N2P gates: one-phase registers on the power clock PC --------------------------
// PC rise (evaluate): X takes the function of the true rails, X_N that of the complement
// rails. PC fall (reset): both rails return to 0. Delays (PC => X) and (PC => X_N) =
// (rise, fall), each min:typ:max in ps, written by bench/specify.tcl from the tt Liberty
// (views/lib/hp12t_tt_025C_1v80.lib, bench/char.tcl) and nothing else: rise from the pin's
// cell_rise, fall from its cell_fall (PC 50% to the rail's 50%, the rail rising after the other
// code); min and max over the Liberty's PC ramps (10-90% 2..8 ns, T = 10..40 ns) and the loads
// the library supports on each rail (0..10 fF; the table from 1 fF, below it linear in load
// from its first two points, as a Liberty reader extrapolates), typ at the nominal T = 40 ns
// (8 ns ramp) and 5 fF. tests/specify.sh holds this file equal to what bench/specify.tcl
// writes; bench/phase.sh holds each cycle's simulated time to the table at that rail's load
// and to this window (a plain gate's rail that rose the cycle before too rises sooner).

module hp12t__adbuf_1 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (386:1099:1312, 185:467:708); (PC => X_N) = (381:1094:1308, 177:459:699); endspecify
endmodule

module hp12t__adbuf_lvt_1 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (83:251:491, 81:174:256); (PC => X_N) = (81:249:489, 80:172:254); endspecify
endmodule

module hp12t__adbuf_2 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (361:981:1146, 201:428:617); (PC => X_N) = (358:977:1143, 194:422:610); endspecify
endmodule

module hp12t__adbuf_4 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (363:867:974, 192:329:423); (PC => X_N) = (369:875:982, 209:344:439); endspecify
endmodule

module hp12t__adand2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (433:1162:1371, 211:496:737); (PC => X_N) = (390:1110:1319, 184:468:707); endspecify
endmodule

module hp12t__adand2_lvt_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (97:290:538, 91:185:266); (PC => X_N) = (85:260:495, 83:176:258); endspecify
endmodule

module hp12t__ador2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A | B; X_N <= A_N & B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (404:1130:1337, 206:490:731); (PC => X_N) = (434:1168:1375, 207:493:732); endspecify
endmodule

module hp12t__adand3_1 (input A, A_N, B, B_N, C, C_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B & C; X_N <= A_N | B_N | C_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (496:1241:1444, 240:530:769); (PC => X_N) = (411:1143:1347, 204:490:729); endspecify
endmodule

module hp12t__ador3_1 (input A, A_N, B, B_N, C, C_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A | B | C; X_N <= A_N & B_N & C_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (424:1162:1364, 226:513:753); (PC => X_N) = (492:1245:1447, 236:527:765); endspecify
endmodule

module hp12t__ada21o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | B1; X_N <= (A1_N | A2_N) & B1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (405:1133:1340, 209:495:735); (PC => X_N) = (411:1139:1348, 196:483:721); endspecify
endmodule

module hp12t__ado21a_1 (input A1, A1_N, A2, A2_N, B1, B1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 | A2) & B1; X_N <= (A1_N & A2_N) | B1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (429:1165:1370, 215:503:742); (PC => X_N) = (414:1148:1352, 213:500:739); endspecify
endmodule

module hp12t__ada22o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | (B1 & B2); X_N <= (A1_N | A2_N) & (B1_N | B2_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (412:1142:1349, 209:496:735); (PC => X_N) = (408:1137:1344, 201:488:726); endspecify
endmodule

module hp12t__ado22a_1 (input A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 | A2) & (B1 | B2); X_N <= (A1_N & A2_N) | (B1_N & B2_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (426:1164:1368, 222:511:750); (PC => X_N) = (422:1159:1363, 214:503:741); endspecify
endmodule

module hp12t__ada211o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, C1, C1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | B1 | C1; X_N <= (A1_N | A2_N) & B1_N & C1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (411:1144:1348, 221:507:747); (PC => X_N) = (442:1184:1390, 214:505:742); endspecify
endmodule

module hp12t__adxor2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A & !B) | (!A & B); X_N <= (A & B) | (A_N & B_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (491:1280:1471, 232:526:761); (PC => X_N) = (484:1270:1461, 208:505:735); endspecify
endmodule

// hp12t__adbuf_sec_1: leak-resistant variant of hp12t__adbuf_1, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__adbuf_sec_1 (input A, A_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (396:1122:1330, 209:494:734); (PC => X_N) = (401:1130:1337, 211:497:736); endspecify
endmodule

// hp12t__adand2_sec_1: leak-resistant variant of hp12t__adand2_1, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__adand2_sec_1 (input A, A_N, B, B_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (507:1305:1492, 247:544:778); (PC => X_N) = (493:1291:1474, 265:559:797); endspecify
endmodule

// hp12t__ador2_sec_1: leak-resistant variant of hp12t__ador2_1, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__ador2_sec_1 (input A, A_N, B, B_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A | B; X_N <= A_N & B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (476:1259:1447, 251:546:783); (PC => X_N) = (504:1300:1488, 274:569:807); endspecify
endmodule

// hp12t__adbuf_lvt_sec_1: leak-resistant variant of hp12t__adbuf_lvt_1, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__adbuf_lvt_sec_1 (input A, A_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (98:270:497, 92:185:266); (PC => X_N) = (98:273:503, 92:186:267); endspecify
endmodule

// hp12t__adand2_lvt_sec_1: leak-resistant variant of hp12t__adand2_lvt_1, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__adand2_lvt_sec_1 (input A, A_N, B, B_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (191:411:616, 110:206:287); (PC => X_N) = (190:404:595, 113:209:290); endspecify
endmodule

// hp12t__adbuf_sec_2: leak-resistant variant of hp12t__adbuf_2, the same register on PC; DC is
// the discharge pulse inside PC's wait (both rails to 0, which the model's rails already are
// then). DC high while PC is not low empties a rail in use: both rails unknown and an ERROR line.
module hp12t__adbuf_sec_2 (input A, A_N, PC, DC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  always @(posedge DC) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: DC rose at %0t ps while PC is not low (it discharges the rails in use)", $time);
  end else begin X <= 0; X_N <= 0; end
  specify (PC => X) = (373:1007:1168, 233:463:652); (PC => X_N) = (370:1003:1164, 226:456:644); endspecify
endmodule

// Entry: static A sampled on PC rise into a dual-rail pair. A drives the function nfets
// directly, so the cell is transparent while PC is high (seen in bench/sbox_spice.sh): A must
// be stable from PC's rise to its fall; change it in PC's wait. A change while PC is high
// makes both rails unknown here and prints an ERROR line, so a simulation shows the misuse.
module hp12t__s2d_1 (input A, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= !A; end
  always @(A) if (PC !== 1'b0) begin
    X <= 1'bx; X_N <= 1'bx;
    $display("ERROR %m: A changed at %0t ps while PC is high (the cell is transparent then)", $time);
  end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (381:1095:1312, 175:284:311); (PC => X_N) = (379:1081:1298, 191:469:713); endspecify
endmodule

// Exit: A sets, A_N resets, neither (reset and wait phases) holds. Delays: A rise to X
// rise and A_N rise to X fall at tt, from bench/phase.sh, checked the same way.
module hp12t__d2s_1 (input A, A_N, output reg X
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial X = 0;
  always @(A or A_N) if (A && !A_N) X = 1; else if (A_N && !A) X = 0;
  specify (A => X) = (316, 672); (A_N => X) = (316, 672); endspecify
endmodule
`endcelldefine
`default_nettype wire
