// ----------------------------------------------------------------------
// case_ha.v  behaviour of the half adder
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_ha (A, B, COUT, SUM);
  input  A, B;
  output COUT, SUM;

  assign COUT = A & B;
  assign SUM  = A ^ B;
endmodule
