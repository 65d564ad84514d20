// hp12t behavioural models. `timescale 1ps/1ps; integer specify delays (ps), typical corner
// tt_025C_1v80, A->out at 50% with 5 fF load, from bench/static.sh (reports/static.md).
`timescale 1ps/1ps

module hp12t__inv_1 (input A, output Y);
  assign Y = !A;
  specify (A => Y) = (61, 61); endspecify
endmodule

module hp12t__buf_1 (input A, output X);
  assign X = A;
  specify (A => X) = (102, 102); endspecify
endmodule

module hp12t__conb_1 (output HI, output LO);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

// Physical-only cells: no logic.
module hp12t__tap_1 (); endmodule
module hp12t__fill_1 (); endmodule
module hp12t__fill_2 (); endmodule
module hp12t__fill_4 (); endmodule
module hp12t__decap_6 (); endmodule
