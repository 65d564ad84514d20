// CI block: every row cell of hp12t in a four-phase arrangement (taps and fillers are
// placed by the flow). Static inputs a, b, c enter through static cells and s2d (PC0),
// are buffered on PC1, combined on PC2 and PC3, and leave through d2s as static y, z.
//   y = (!a & b) & (b | c)   (a through inv_1, b through buf_1)
//   z = !y;  q2n = !y and q2 = y through inv_2/buf_2;  a4n = !a (inv_4), c4 = c (buf_4)
// conb_1 ties the one constant output (hi); decap_6 sits in the netlist as the user's
// explicit decoupling (more are placed as fillers).
`timescale 1ps/1ps
`default_nettype none
module ci_block (input wire a, b, c, PC0, PC1, PC2, PC3, output wire y, z, hi, q2n, q2, a4n, c4);
  wire an, bq, lo;
  wire a0, a0n, b0, b0n, c0, c0n;
  wire a1, a1n, b1, b1n, c1, c1n;
  wire ab, abn, bc, bcn, o, on, q;
  hp12t__inv_1        ia  (.A(a), .Y(an));
  hp12t__buf_1        ib  (.A(b), .X(bq));
  hp12t__s2d_1        sa  (.A(an), .PC(PC0), .X(a0), .X_N(a0n));
  hp12t__s2d_1        sb  (.A(bq), .PC(PC0), .X(b0), .X_N(b0n));
  hp12t__s2d_1        sc  (.A(c),  .PC(PC0), .X(c0), .X_N(c0n));
  hp12t__adbuf_1      u1  (.A(a0), .A_N(a0n), .PC(PC1), .X(a1), .X_N(a1n));
  hp12t__adbuf_lvt_1  u2  (.A(b0), .A_N(b0n), .PC(PC1), .X(b1), .X_N(b1n));
  hp12t__adbuf_1      u3  (.A(c0), .A_N(c0n), .PC(PC1), .X(c1), .X_N(c1n));
  hp12t__adand2_1     g1  (.A(a1), .A_N(a1n), .B(b1), .B_N(b1n), .PC(PC2), .X(ab), .X_N(abn));
  hp12t__ador2_1      g2  (.A(b1), .A_N(b1n), .B(c1), .B_N(c1n), .PC(PC2), .X(bc), .X_N(bcn));
  hp12t__adand2_lvt_1 g3  (.A(ab), .A_N(abn), .B(bc), .B_N(bcn), .PC(PC3), .X(o), .X_N(on));
  hp12t__d2s_1        ex  (.A(o), .A_N(on), .X(q));
  hp12t__buf_1        ob  (.A(q), .X(y));
  hp12t__inv_1        oi  (.A(q), .Y(z));
  hp12t__conb_1       tie (.HI(hi), .LO(lo));
  hp12t__decap_6      dc0 ();
  hp12t__decap_6      dc1 ();
  // the stronger static drives, each on an output of its own
  hp12t__inv_2        d0  (.A(q), .Y(q2n));
  hp12t__buf_2        d1  (.A(q), .X(q2));
  hp12t__inv_4        d2  (.A(a), .Y(a4n));
  hp12t__buf_4        d3  (.A(c), .X(c4));
endmodule
