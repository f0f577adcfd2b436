// ----------------------------------------------------------------------
// case_oai21.v  behaviour of the two-one OR-AND-invert
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_oai21 (A1, A2, B1, Y);
  input  A1, A2, B1;
  output Y;

  assign Y = ~((A1 | A2) & B1);
endmodule
