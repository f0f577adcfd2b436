// ----------------------------------------------------------------------
// case_nand2hc.v  behaviour of the two-input NAND with least pfets
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_nand2hc (A, B, Y);
  input  A, B;
  output Y;

  assign Y = ~(A & B);
endmodule
