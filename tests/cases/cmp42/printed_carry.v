// ----------------------------------------------------------------------
// printed_carry.v  compressor model with equation (3) as printed
// ----------------------------------------------------------------------

// Deliberate test bug: CARRY follows the copy of the paper literally,
// "carry = sum + !(x1 ^ x2 ^ x3 ^ x4) x4", which tests/test_cmp42_model.py
// requires the vector testbench to refuse.

`timescale 1ns/1ps

module ex_cmp42_1 (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);
  input  X1, X2, X3, X4, CIN;
  output SUM, CARRY, COUT;

  assign COUT  = (X1 ^ X2) ? X3 : X1;
  assign SUM   = X1 ^ X2 ^ X3 ^ X4 ^ CIN;
  assign CARRY = SUM | (~(X1 ^ X2 ^ X3 ^ X4) & X4);
endmodule
