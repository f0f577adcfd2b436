// ----------------------------------------------------------------------
// case_xor2.v  behaviour of the static XOR2
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_xor2 (A, B, X);
  input  A, B;
  output X;

  assign X = A ^ B;
endmodule
