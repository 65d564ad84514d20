// Four-phase pipeline on the Verilog models (with specify delays): static a, b, c enter
// through s2d_1 on PC0, pass adbuf_1 on PC1, adand2_1 (a & b) and adbuf_1 (c) on PC2,
// ador2_1 on PC3, and leave through d2s_1: out = (a & b) | c, valid 1.9 cycles after the
// inputs change. 64 seeded random vectors; prints PASS/FAIL.
`timescale 1ps/1ps
module pipeline_tb;
  localparam T = 40000;
  reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0, a = 0, b = 0, c = 0;
  reg [2:0] hist [0:1];
  integer k, errors = 0, seed = 2026;
  wire a0, a0n, b0, b0n, c0, c0n, a1, a1n, b1, b1n, c1, c1n, ab, abn, c2, c2n, o, on, out;
  hp12t__s2d_1 sa (.A(a), .PC(pc0), .X(a0), .X_N(a0n));
  hp12t__s2d_1 sb (.A(b), .PC(pc0), .X(b0), .X_N(b0n));
  hp12t__s2d_1 sc (.A(c), .PC(pc0), .X(c0), .X_N(c0n));
  hp12t__adbuf_1 ba (.A(a0), .A_N(a0n), .PC(pc1), .X(a1), .X_N(a1n));
  hp12t__adbuf_1 bb (.A(b0), .A_N(b0n), .PC(pc1), .X(b1), .X_N(b1n));
  hp12t__adbuf_1 bc (.A(c0), .A_N(c0n), .PC(pc1), .X(c1), .X_N(c1n));
  hp12t__adand2_1 g1 (.A(a1), .A_N(a1n), .B(b1), .B_N(b1n), .PC(pc2), .X(ab), .X_N(abn));
  hp12t__adbuf_1 bc2 (.A(c1), .A_N(c1n), .PC(pc2), .X(c2), .X_N(c2n));
  hp12t__ador2_1 g2 (.A(ab), .A_N(abn), .B(c2), .B_N(c2n), .PC(pc3), .X(o), .X_N(on));
  hp12t__d2s_1 ex (.A(o), .A_N(on), .X(out));
  // PCk is 1 between the 50% points of its ramps, (k/4 + 1/8)T to (k/4 + 5/8)T
  initial begin #(T/8);       forever begin pc0 = 1; #(T/2); pc0 = 0; #(T/2); end end
  initial begin #(3*T/8);     forever begin pc1 = 1; #(T/2); pc1 = 0; #(T/2); end end
  initial begin #(5*T/8);     forever begin pc2 = 1; #(T/2); pc2 = 0; #(T/2); end end
  initial begin #(7*T/8);     forever begin pc3 = 1; #(T/2); pc3 = 0; #(T/2); end end
  initial begin
    for (k = 0; k < 66; k = k + 1) begin
      #(k*T + T/2 - $time);
      if (k >= 2 && out !== ((hist[1][2] & hist[1][1]) | hist[1][0])) begin
        errors = errors + 1;
        $display("cycle %0d: out=%b for a,b,c=%b", k, out, hist[1]);
      end
      hist[1] = hist[0];
      {a, b, c} = $random(seed);
      hist[0] = {a, b, c};
    end
    if (errors == 0) $display("PASS pipeline four-phase s2d-adbuf-adand2/adbuf-ador2-d2s, 64 vectors");
    else $display("FAIL pipeline %0d of 64 vectors wrong", errors);
    $finish;
  end
endmodule
