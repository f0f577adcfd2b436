// ----------------------------------------------------------------------
// case_xorxnr2.v  behaviour of the XOR-XNOR block
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_xorxnr2 (A, B, X, Y);
  input  A, B;
  output X, Y;

  assign X = A ^ B;
  assign Y = ~(A ^ B);
endmodule
