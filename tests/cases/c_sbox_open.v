// A planted S-box netlist (tests/suite_faults.sh): the ports of present_sbox and no cell, so
// every output floats (z); with tests/cases/c_sbox_z.txt it must not pass tests/sbox.sh.
`timescale 1ps/1ps
`default_nettype none
module present_sbox (input wire x0, x1, x2, x3, PC0, PC1, PC2, PC3, output wire y0, y1, y2, y3);
endmodule
