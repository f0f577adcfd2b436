// ----------------------------------------------------------------------
// case_nor3.v  behaviour of the three-input NOR
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_nor3 (A, B, C, Y);
  input  A, B, C;
  output Y;

  assign Y = ~(A | B | C);
endmodule
