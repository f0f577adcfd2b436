// ----------------------------------------------------------------------
// case_fa28.v  behaviour of the mirror full adder
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_fa28 (A, B, CIN, COUT, SUM);
  input  A, B, CIN;
  output COUT, SUM;

  assign COUT = (A & B) | (A & CIN) | (B & CIN);
  assign SUM  = A ^ B ^ CIN;
endmodule
