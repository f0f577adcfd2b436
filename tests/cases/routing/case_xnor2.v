// ----------------------------------------------------------------------
// case_xnor2.v  behaviour of the static XNOR2
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_xnor2 (A, B, Y);
  input  A, B;
  output Y;

  assign Y = ~(A ^ B);
endmodule
