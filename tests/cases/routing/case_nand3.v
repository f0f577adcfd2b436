// ----------------------------------------------------------------------
// case_nand3.v  behaviour of the three-input NAND
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_nand3 (A, B, C, Y);
  input  A, B, C;
  output Y;

  assign Y = ~(A & B & C);
endmodule
