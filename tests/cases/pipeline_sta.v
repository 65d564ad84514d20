// Four-phase pipeline, timed by OpenSTA (tests/sta.tcl) and simulated by tests/pipeline.v:
// out = (a & b) | c through s2d (PC0), adbuf (PC1), adand2 + adbuf (PC2), ador2 (PC3), d2s.
module pipeline (input a, b, c, PC0, PC1, PC2, PC3, output out);
  wire a0, a0n, b0, b0n, c0, c0n, a1, a1n, b1, b1n, c1, c1n, ab, abn, c2, c2n, o, on;
  hp12t__s2d_1 sa (.A(a), .PC(PC0), .X(a0), .X_N(a0n));
  hp12t__s2d_1 sb (.A(b), .PC(PC0), .X(b0), .X_N(b0n));
  hp12t__s2d_1 sc (.A(c), .PC(PC0), .X(c0), .X_N(c0n));
  hp12t__adbuf_1 ba (.A(a0), .A_N(a0n), .PC(PC1), .X(a1), .X_N(a1n));
  hp12t__adbuf_1 bb (.A(b0), .A_N(b0n), .PC(PC1), .X(b1), .X_N(b1n));
  hp12t__adbuf_1 bc (.A(c0), .A_N(c0n), .PC(PC1), .X(c1), .X_N(c1n));
  hp12t__adand2_1 g1 (.A(a1), .A_N(a1n), .B(b1), .B_N(b1n), .PC(PC2), .X(ab), .X_N(abn));
  hp12t__adbuf_lvt_1 bc2 (.A(c1), .A_N(c1n), .PC(PC2), .X(c2), .X_N(c2n));
  hp12t__ador2_1 g2 (.A(ab), .A_N(abn), .B(c2), .B_N(c2n), .PC(PC3), .X(o), .X_N(on));
  hp12t__d2s_1 ex (.A(o), .A_N(on), .X(out));
endmodule
