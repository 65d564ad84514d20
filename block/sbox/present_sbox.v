// PRESENT S-box in hp12t 2N-2N2P cells, levelled: entry (PC0), L1 (PC1), L2 (PC2), L3 (PC3),
// L4 (PC0), L5 (PC1), exit. Every path crosses the same six phases; buffers pad short paths.
// Inputs x3..x0 (x0 LSB), outputs y3..y0. With n_i the minterms of (x3,x2), i = 2*x3 + x2,
// and m_j those of (x1,x0), every output bit is  y_b = OR_i (n_i & g_bi(x1,x0)), where each
// g_bi is one of: x0, !x0, x1, !x1, m_j, !m_j, xnor(x1,x0) = m0 | m3 or its complement xor.
// An inversion is a rail swap (X <-> X_N), so it costs no gate.
//          i=0   i=1    i=2    i=3
//   y0:    x0    xnor   !x0    xor
//   y1:    x1    m2     !m3    x0
//   y2:    !m3   m3     xor    !x1
//   y3:    xnor  !m1    !m0    0
`timescale 1ps/1ps
`default_nettype none
module present_sbox (input wire x0, x1, x2, x3, PC0, PC1, PC2, PC3, output wire y0, y1, y2, y3);
  // ---- entry, PC0: static x -> dual rail a/a_n ------------------------------------------
  wire a0, a0_n, a1, a1_n, a2, a2_n, a3, a3_n;
  hp12t__s2d_1 e0 (.A(x0), .PC(PC0), .X(a0), .X_N(a0_n));
  hp12t__s2d_1 e1 (.A(x1), .PC(PC0), .X(a1), .X_N(a1_n));
  hp12t__s2d_1 e2 (.A(x2), .PC(PC0), .X(a2), .X_N(a2_n));
  hp12t__s2d_1 e3 (.A(x3), .PC(PC0), .X(a3), .X_N(a3_n));
  // ---- L1, PC1: minterms m_j of (x1,x0), n_i of (x3,x2); x0 and x1 buffered --------------
  wire m0, m0_n, m1, m1_n, m2, m2_n, m3, m3_n, n0, n0_n, n1, n1_n, n2, n2_n, n3, n3_n;
  wire b0, b0_n, b1, b1_n;
  hp12t__adand2_1 l1m0 (.A(a1_n), .A_N(a1), .B(a0_n), .B_N(a0), .PC(PC1), .X(m0), .X_N(m0_n));
  hp12t__adand2_1 l1m1 (.A(a1_n), .A_N(a1), .B(a0),   .B_N(a0_n), .PC(PC1), .X(m1), .X_N(m1_n));
  hp12t__adand2_1 l1m2 (.A(a1),   .A_N(a1_n), .B(a0_n), .B_N(a0), .PC(PC1), .X(m2), .X_N(m2_n));
  hp12t__adand2_1 l1m3 (.A(a1),   .A_N(a1_n), .B(a0),   .B_N(a0_n), .PC(PC1), .X(m3), .X_N(m3_n));
  hp12t__adand2_1 l1n0 (.A(a3_n), .A_N(a3), .B(a2_n), .B_N(a2), .PC(PC1), .X(n0), .X_N(n0_n));
  hp12t__adand2_1 l1n1 (.A(a3_n), .A_N(a3), .B(a2),   .B_N(a2_n), .PC(PC1), .X(n1), .X_N(n1_n));
  hp12t__adand2_1 l1n2 (.A(a3),   .A_N(a3_n), .B(a2_n), .B_N(a2), .PC(PC1), .X(n2), .X_N(n2_n));
  hp12t__adand2_1 l1n3 (.A(a3),   .A_N(a3_n), .B(a2),   .B_N(a2_n), .PC(PC1), .X(n3), .X_N(n3_n));
  hp12t__adbuf_1  l1b0 (.A(a0), .A_N(a0_n), .PC(PC1), .X(b0), .X_N(b0_n));
  hp12t__adbuf_1  l1b1 (.A(a1), .A_N(a1_n), .PC(PC1), .X(b1), .X_N(b1_n));
  // ---- L2, PC2: q = xnor(x1,x0) = m0 | m3 (q_n = xor); everything else buffered ---------
  wire q, q_n, c0, c0_n, c1, c1_n, c2, c2_n, c3, c3_n, k0, k0_n, k1, k1_n, k2, k2_n, k3, k3_n;
  wire d0, d0_n, d1, d1_n;
  hp12t__ador2_1     l2q  (.A(m0), .A_N(m0_n), .B(m3), .B_N(m3_n), .PC(PC2), .X(q), .X_N(q_n));
  hp12t__adbuf_1     l2c0 (.A(m0), .A_N(m0_n), .PC(PC2), .X(c0), .X_N(c0_n));
  hp12t__adbuf_1     l2c1 (.A(m1), .A_N(m1_n), .PC(PC2), .X(c1), .X_N(c1_n));
  hp12t__adbuf_1     l2c2 (.A(m2), .A_N(m2_n), .PC(PC2), .X(c2), .X_N(c2_n));
  hp12t__adbuf_1     l2c3 (.A(m3), .A_N(m3_n), .PC(PC2), .X(c3), .X_N(c3_n));
  hp12t__adbuf_1     l2k0 (.A(n0), .A_N(n0_n), .PC(PC2), .X(k0), .X_N(k0_n));
  hp12t__adbuf_1     l2k1 (.A(n1), .A_N(n1_n), .PC(PC2), .X(k1), .X_N(k1_n));
  hp12t__adbuf_1     l2k2 (.A(n2), .A_N(n2_n), .PC(PC2), .X(k2), .X_N(k2_n));
  hp12t__adbuf_1     l2k3 (.A(n3), .A_N(n3_n), .PC(PC2), .X(k3), .X_N(k3_n));
  hp12t__adbuf_lvt_1 l2d0 (.A(b0), .A_N(b0_n), .PC(PC2), .X(d0), .X_N(d0_n));
  hp12t__adbuf_lvt_1 l2d1 (.A(b1), .A_N(b1_n), .PC(PC2), .X(d1), .X_N(d1_n));
  // ---- L3, PC3: terms t_bi = n_i & g_bi (a complemented g enters with its rails swapped) --
  wire t00, t00_n, t01, t01_n, t02, t02_n, t03, t03_n;
  wire t10, t10_n, t11, t11_n, t12, t12_n, t13, t13_n;
  wire t20, t20_n, t21, t21_n, t22, t22_n, t23, t23_n;
  wire t30, t30_n, t31, t31_n, t32, t32_n;
  hp12t__adand2_1 l3t00 (.A(k0), .A_N(k0_n), .B(d0),   .B_N(d0_n), .PC(PC3), .X(t00), .X_N(t00_n)); // x0
  hp12t__adand2_1 l3t01 (.A(k1), .A_N(k1_n), .B(q),    .B_N(q_n),  .PC(PC3), .X(t01), .X_N(t01_n)); // xnor
  hp12t__adand2_1 l3t02 (.A(k2), .A_N(k2_n), .B(d0_n), .B_N(d0),   .PC(PC3), .X(t02), .X_N(t02_n)); // !x0
  hp12t__adand2_1 l3t03 (.A(k3), .A_N(k3_n), .B(q_n),  .B_N(q),    .PC(PC3), .X(t03), .X_N(t03_n)); // xor
  hp12t__adand2_1 l3t10 (.A(k0), .A_N(k0_n), .B(d1),   .B_N(d1_n), .PC(PC3), .X(t10), .X_N(t10_n)); // x1
  hp12t__adand2_1 l3t11 (.A(k1), .A_N(k1_n), .B(c2),   .B_N(c2_n), .PC(PC3), .X(t11), .X_N(t11_n)); // m2
  hp12t__adand2_1 l3t12 (.A(k2), .A_N(k2_n), .B(c3_n), .B_N(c3),   .PC(PC3), .X(t12), .X_N(t12_n)); // !m3
  hp12t__adand2_1 l3t13 (.A(k3), .A_N(k3_n), .B(d0),   .B_N(d0_n), .PC(PC3), .X(t13), .X_N(t13_n)); // x0
  hp12t__adand2_1 l3t20 (.A(k0), .A_N(k0_n), .B(c3_n), .B_N(c3),   .PC(PC3), .X(t20), .X_N(t20_n)); // !m3
  hp12t__adand2_1 l3t21 (.A(k1), .A_N(k1_n), .B(c3),   .B_N(c3_n), .PC(PC3), .X(t21), .X_N(t21_n)); // m3
  hp12t__adand2_1 l3t22 (.A(k2), .A_N(k2_n), .B(q_n),  .B_N(q),    .PC(PC3), .X(t22), .X_N(t22_n)); // xor
  hp12t__adand2_1 l3t23 (.A(k3), .A_N(k3_n), .B(d1_n), .B_N(d1),   .PC(PC3), .X(t23), .X_N(t23_n)); // !x1
  hp12t__adand2_1 l3t30 (.A(k0), .A_N(k0_n), .B(q),    .B_N(q_n),  .PC(PC3), .X(t30), .X_N(t30_n)); // xnor
  hp12t__adand2_1 l3t31 (.A(k1), .A_N(k1_n), .B(c1_n), .B_N(c1),   .PC(PC3), .X(t31), .X_N(t31_n)); // !m1
  hp12t__adand2_lvt_1 l3t32 (.A(k2), .A_N(k2_n), .B(c0_n), .B_N(c0), .PC(PC3), .X(t32), .X_N(t32_n)); // !m0
  // ---- L4, PC0: pairs of terms --------------------------------------------------------
  wire u00, u00_n, u01, u01_n, u10, u10_n, u11, u11_n, u20, u20_n, u21, u21_n, u30, u30_n, u31, u31_n;
  hp12t__ador2_1 l4u00 (.A(t00), .A_N(t00_n), .B(t01), .B_N(t01_n), .PC(PC0), .X(u00), .X_N(u00_n));
  hp12t__ador2_1 l4u01 (.A(t02), .A_N(t02_n), .B(t03), .B_N(t03_n), .PC(PC0), .X(u01), .X_N(u01_n));
  hp12t__ador2_1 l4u10 (.A(t10), .A_N(t10_n), .B(t11), .B_N(t11_n), .PC(PC0), .X(u10), .X_N(u10_n));
  hp12t__ador2_1 l4u11 (.A(t12), .A_N(t12_n), .B(t13), .B_N(t13_n), .PC(PC0), .X(u11), .X_N(u11_n));
  hp12t__ador2_1 l4u20 (.A(t20), .A_N(t20_n), .B(t21), .B_N(t21_n), .PC(PC0), .X(u20), .X_N(u20_n));
  hp12t__ador2_1 l4u21 (.A(t22), .A_N(t22_n), .B(t23), .B_N(t23_n), .PC(PC0), .X(u21), .X_N(u21_n));
  hp12t__ador2_1 l4u30 (.A(t30), .A_N(t30_n), .B(t31), .B_N(t31_n), .PC(PC0), .X(u30), .X_N(u30_n));
  hp12t__adbuf_1 l4u31 (.A(t32), .A_N(t32_n), .PC(PC0), .X(u31), .X_N(u31_n));
  // ---- L5, PC1: outputs in dual rail ----------------------------------------------------
  wire v0, v0_n, v1, v1_n, v2, v2_n, v3, v3_n;
  hp12t__ador2_1 l5v0 (.A(u00), .A_N(u00_n), .B(u01), .B_N(u01_n), .PC(PC1), .X(v0), .X_N(v0_n));
  hp12t__ador2_1 l5v1 (.A(u10), .A_N(u10_n), .B(u11), .B_N(u11_n), .PC(PC1), .X(v1), .X_N(v1_n));
  hp12t__ador2_1 l5v2 (.A(u20), .A_N(u20_n), .B(u21), .B_N(u21_n), .PC(PC1), .X(v2), .X_N(v2_n));
  hp12t__ador2_1 l5v3 (.A(u30), .A_N(u30_n), .B(u31), .B_N(u31_n), .PC(PC1), .X(v3), .X_N(v3_n));
  // ---- exit: dual rail -> static y, held until the next evaluation -----------------------
  hp12t__d2s_1 o0 (.A(v0), .A_N(v0_n), .X(y0));
  hp12t__d2s_1 o1 (.A(v1), .A_N(v1_n), .X(y1));
  hp12t__d2s_1 o2 (.A(v2), .A_N(v2_n), .X(y2));
  hp12t__d2s_1 o3 (.A(v3), .A_N(v3_n), .X(y3));
endmodule
