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
// rails. PC fall (reset): both rails return to 0. Delays (PC => X) = (rise, fall) in ps are
// the mean t_rise / t_fall at tt with 0..10 fF loads from bench/phase.sh
// (reports/phase_tt.md), which fails when they differ by more than 10% from this file.

module hp12t__adbuf_1 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (795, 416); (PC => X_N) = (795, 416); endspecify
endmodule

module hp12t__adbuf_lvt_1 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (210, 156); (PC => X_N) = (210, 156); endspecify
endmodule

module hp12t__adbuf_2 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (682, 329); (PC => X_N) = (682, 329); endspecify
endmodule

module hp12t__adbuf_4 (input A, A_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A; X_N <= A_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (618, 275); (PC => X_N) = (618, 275); endspecify
endmodule

module hp12t__adand2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (836, 465); (PC => X_N) = (836, 465); endspecify
endmodule

module hp12t__adand2_lvt_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B; X_N <= A_N | B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (132, 109); (PC => X_N) = (132, 109); endspecify
endmodule

module hp12t__ador2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A | B; X_N <= A_N & B_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (681, 295); (PC => X_N) = (681, 295); endspecify
endmodule

module hp12t__adand3_1 (input A, A_N, B, B_N, C, C_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A & B & C; X_N <= A_N | B_N | C_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (804, 488); (PC => X_N) = (804, 488); endspecify
endmodule

module hp12t__ador3_1 (input A, A_N, B, B_N, C, C_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= A | B | C; X_N <= A_N & B_N & C_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (697, 361); (PC => X_N) = (697, 361); endspecify
endmodule

module hp12t__ada21o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | B1; X_N <= (A1_N | A2_N) & B1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (886, 449); (PC => X_N) = (886, 449); endspecify
endmodule

module hp12t__ado21a_1 (input A1, A1_N, A2, A2_N, B1, B1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 | A2) & B1; X_N <= (A1_N & A2_N) | B1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (1054, 651); (PC => X_N) = (1054, 651); endspecify
endmodule

module hp12t__ada22o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | (B1 & B2); X_N <= (A1_N | A2_N) & (B1_N | B2_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (836, 382); (PC => X_N) = (836, 382); endspecify
endmodule

module hp12t__ado22a_1 (input A1, A1_N, A2, A2_N, B1, B1_N, B2, B2_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 | A2) & (B1 | B2); X_N <= (A1_N & A2_N) | (B1_N & B2_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (931, 465); (PC => X_N) = (931, 465); endspecify
endmodule

module hp12t__ada211o_1 (input A1, A1_N, A2, A2_N, B1, B1_N, C1, C1_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A1 & A2) | B1 | C1; X_N <= (A1_N | A2_N) & B1_N & C1_N; end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (995, 687); (PC => X_N) = (995, 687); endspecify
endmodule

module hp12t__adxor2_1 (input A, A_N, B, B_N, PC, output reg X, X_N
`ifdef USE_POWER_PINS
  , inout VGND, VPWR, VPB, VNB
`endif
);
  initial begin X = 0; X_N = 0; end
  always @(posedge PC) begin X <= (A & !B) | (!A & B); X_N <= (A & B) | (A_N & B_N); end
  always @(negedge PC) begin X <= 0; X_N <= 0; end
  specify (PC => X) = (1004, 482); (PC => X_N) = (1004, 482); endspecify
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
  specify (PC => X) = (1235, 589); (PC => X_N) = (1235, 589); endspecify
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
  specify (PC => X) = (1278, 564); (PC => X_N) = (1278, 564); endspecify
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
  specify (PC => X) = (1232, 543); (PC => X_N) = (1232, 543); endspecify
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
  specify (PC => X) = (210, 156); (PC => X_N) = (210, 156); endspecify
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
  specify (PC => X) = (517, 255); (PC => X_N) = (517, 255); endspecify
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
  specify (PC => X) = (855, 344); (PC => X_N) = (855, 344); endspecify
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
  specify (PC => X) = (889, 492); (PC => X_N) = (889, 492); endspecify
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
