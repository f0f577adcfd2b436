// ----------------------------------------------------------------------
// case_aoi22.v  behaviour of the two-by-two AND-OR-invert
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_aoi22 (A1, A2, B1, B2, Y);
  input  A1, A2, B1, B2;
  output Y;

  assign Y = ~((A1 & A2) | (B1 & B2));
endmodule
