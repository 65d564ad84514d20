// Four-phase pipeline on the Verilog models (with specify delays): the netlist that OpenSTA
// times (tests/cases/pipeline_sta.v): out = (a & b) | c through s2d, adbuf, adand2/adbuf_lvt,
// ador2 and d2s, and the release-2 gates and adxor2 on PC3 beside ador2 (o3..o10). Inputs change at 7T/8, in PC0's wait (the entry cell is transparent while
// PC0 is high), and are read two periods later. 64 seeded random vectors. The _sec path (o11)
// gets DC0..DC3, each a pulse inside its PC's wait as bench/model.sh dcpulse makes it (50%
// points (k+3)T/4 + 7T/64 to + 13T/64); the models flag a DC rising while its PC is not low.
// Prints a "cycle" line per wrong vector and an END line; tests/pipeline.sh judges them.
`timescale 1ps/1ps
module pipeline_tb;
  localparam T = 40000;
  reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0, dc0 = 0, dc1 = 0, dc2 = 0, dc3 = 0, a = 0, b = 0, c = 0;
  reg [2:0] hist [0:1];
  integer k, errors = 0, seed = 2026;
  reg A, B, C;
  wire out, o3, o4, o5, o6, o7, o8, o9, o10, o11;
  pipeline dut (.a(a), .b(b), .c(c), .PC0(pc0), .PC1(pc1), .PC2(pc2), .PC3(pc3),
                .DC0(dc0), .DC1(dc1), .DC2(dc2), .DC3(dc3), .out(out),
                .o3(o3), .o4(o4), .o5(o5), .o6(o6), .o7(o7), .o8(o8), .o9(o9), .o10(o10), .o11(o11));
  // PCk is 1 between the 50% points of its ramps, (k/4 + 1/8)T to (k/4 + 5/8)T
  initial begin #(T/8);       forever begin pc0 = 1; #(T/2); pc0 = 0; #(T/2); end end
  initial begin #(3*T/8);     forever begin pc1 = 1; #(T/2); pc1 = 0; #(T/2); end end
  initial begin #(5*T/8);     forever begin pc2 = 1; #(T/2); pc2 = 0; #(T/2); end end
  initial begin #(7*T/8);     forever begin pc3 = 1; #(T/2); pc3 = 0; #(T/2); end end
  initial begin #(3*T/4 + 7*T/64);  forever begin dc0 = 1; #(3*T/32); dc0 = 0; #(T - 3*T/32); end end
  initial begin #(T + 7*T/64);      forever begin dc1 = 1; #(3*T/32); dc1 = 0; #(T - 3*T/32); end end
  initial begin #(T/4 + 7*T/64);    forever begin dc2 = 1; #(3*T/32); dc2 = 0; #(T - 3*T/32); end end
  initial begin #(T/2 + 7*T/64);    forever begin dc3 = 1; #(3*T/32); dc3 = 0; #(T - 3*T/32); end end
  initial begin
    for (k = 0; k < 66; k = k + 1) begin
      #(k*T + 7*T/8 - $time);
      {A, B, C} = hist[1];
      if (k >= 2 && {out, o3, o4, o5, o6, o7, o8, o9, o10, o11} !== {(A & B) | C, A & B & C, A | B | C, (A & B) | C,
          (A | B) & C, (A & C) | (B & !C), (A | B) & (C | (A & B)), (A & C) | !B | (A & B), A ^ C, (A & B) | C}) begin
        errors = errors + 1;
        $display("cycle %0d: out,o3..o11=%b for a,b,c=%b", k, {out, o3, o4, o5, o6, o7, o8, o9, o10, o11}, hist[1]);
      end
      hist[1] = hist[0];
      {a, b, c} = $random(seed);
      hist[0] = {a, b, c};
    end
    // the last line: tests/pipeline.sh counts the "cycle" lines above and needs this one (a run
    // that stopped early did not check every vector)
    $display("END pipeline tests/pipeline.v: 64 vectors, %0d wrong", errors);
    $finish;
  end
endmodule
