// The S-box netlist (block/sbox/present_sbox.v) on the cells' Verilog models, four-phase
// clocks as in tests/pipeline.v: all 16 inputs in order, then again in stride-7 order so each
// is also seen after a different predecessor, each checked against the truth table
// (TABLE, a memh file written from tests/cases/present_sbox.txt by tests/sbox.sh). Prints each
// wrong output and one figures line for tests/sbox.sh: per order, the outputs wrong and checked.
// An input applied at k*T + 7T/8 (in PC0's wait: the entry cell is transparent while PC0 is
// high) is sampled at PC0's next rise and leaves the exit cells after
// the fifth level (PC1 of the cycle after next): it is read at (k+2)*T + 7T/8, just before the next input is applied.
`timescale 1ps/1ps
module sbox_tb;
  localparam T = 40000, N = 32;
  reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0;
  reg [3:0] x = 0, tbl [0:15], seq [0:N-1];
  wire [3:0] y;
  integer k, o;
  integer wrong [0:1], run [0:1];   // per order: in order (0), stride-7 (1)
  present_sbox dut (.x0(x[0]), .x1(x[1]), .x2(x[2]), .x3(x[3]), .PC0(pc0), .PC1(pc1), .PC2(pc2), .PC3(pc3),
                    .y0(y[0]), .y1(y[1]), .y2(y[2]), .y3(y[3]));
  initial begin #(T/8);   forever begin pc0 = 1; #(T/2); pc0 = 0; #(T/2); end end
  initial begin #(3*T/8); forever begin pc1 = 1; #(T/2); pc1 = 0; #(T/2); end end
  initial begin #(5*T/8); forever begin pc2 = 1; #(T/2); pc2 = 0; #(T/2); end end
  initial begin #(7*T/8); forever begin pc3 = 1; #(T/2); pc3 = 0; #(T/2); end end
  initial begin
    $readmemh(`TABLE, tbl);
    for (k = 0; k < 16; k = k + 1) begin seq[k] = k; seq[16 + k] = (7 * k) % 16; end
    for (o = 0; o < 2; o = o + 1) begin wrong[o] = 0; run[o] = 0; end
    for (k = 0; k < N + 2; k = k + 1) begin
      #(k*T + 7*T/8 - $time);
      // an evaluation counts as run only against a known expected value (no x or z in the table)
      if (k >= 2 && ^tbl[seq[k-2]] !== 1'bx) begin
        o = (k - 2) / 16; run[o] = run[o] + 1;
        if (y !== tbl[seq[k-2]]) begin
          wrong[o] = wrong[o] + 1;
          $display("sbox_sim wrong: input %h after %h: expected %h, seen %h", seq[k-2], k >= 3 ? seq[k-3] : 4'h0, tbl[seq[k-2]], y);
        end
      end
      if (k < N) x = seq[k];
    end
    $display("sbox_sim in order %0d wrong of %0d run, stride-7 %0d wrong of %0d run", wrong[0], run[0], wrong[1], run[1]);
    $finish;
  end
endmodule
