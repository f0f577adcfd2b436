// ----------------------------------------------------------------------
// case_maj3.v  behaviour of the mirror majority gate
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_maj3 (A, B, C, X);
  input  A, B, C;
  output X;

  assign X = (A & B) | (A & C) | (B & C);
endmodule
