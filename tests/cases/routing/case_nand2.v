// ----------------------------------------------------------------------
// case_nand2.v  behaviour of the two-input NAND
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_nand2 (A, B, Y);
  input  A, B;
  output Y;

  assign Y = ~(A & B);
endmodule
