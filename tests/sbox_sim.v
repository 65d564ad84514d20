// The S-box netlist (block/sbox/present_sbox.v) on the cells' Verilog models, four-phase
// clocks as in tests/pipeline.v: all 16 inputs in order, then again in stride-7 order so each
// is also seen after a different predecessor, each checked against the truth table
// (TABLE, a memh file written from tests/cases/present_sbox.txt by tests/sbox.sh).
// An input applied at k*T + 7T/8 (in PC0's wait: the entry cell is transparent while PC0 is
// high) is sampled at PC0's next rise and leaves the exit cells after
// the fifth level (PC1 of the cycle after next): it is read at (k+2)*T + 7T/8, just before the next input is applied.
`timescale 1ps/1ps
module sbox_tb;
  localparam T = 40000, N = 32;
  reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0;
  reg [3:0] x = 0, tbl [0:15], seq [0:N-1];
  wire [3:0] y;
  integer k, errors = 0;
  present_sbox dut (.x0(x[0]), .x1(x[1]), .x2(x[2]), .x3(x[3]), .PC0(pc0), .PC1(pc1), .PC2(pc2), .PC3(pc3),
                    .y0(y[0]), .y1(y[1]), .y2(y[2]), .y3(y[3]));
  initial begin #(T/8);   forever begin pc0 = 1; #(T/2); pc0 = 0; #(T/2); end end
  initial begin #(3*T/8); forever begin pc1 = 1; #(T/2); pc1 = 0; #(T/2); end end
  initial begin #(5*T/8); forever begin pc2 = 1; #(T/2); pc2 = 0; #(T/2); end end
  initial begin #(7*T/8); forever begin pc3 = 1; #(T/2); pc3 = 0; #(T/2); end end
  initial begin
    $readmemh(`TABLE, tbl);
    for (k = 0; k < 16; k = k + 1) begin seq[k] = k; seq[16 + k] = (7 * k) % 16; end
    for (k = 0; k < N + 2; k = k + 1) begin
      #(k*T + 7*T/8 - $time);
      if (k >= 2 && y !== tbl[seq[k-2]]) begin
        errors = errors + 1;
        $display("FAIL sbox_model input %h after %h: expected %h, seen %h", seq[k-2], k >= 3 ? seq[k-3] : 4'h0, tbl[seq[k-2]], y);
      end
      if (k < N) x = seq[k];
    end
    if (errors == 0) $display("PASS sbox_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for %0d inputs (16 in order, 16 in stride-7 order)", N);
    else $display("FAIL sbox_model: %0d of %0d evaluations wrong", errors, N);
    $finish;
  end
endmodule
