// ----------------------------------------------------------------------
// ex_cmp42_1.v  behaviour of the 4:2 compressor
// ----------------------------------------------------------------------

// Equations (1) to (3) of "Ultra-Low Voltage 4-to-2 Compressors for
// Near-Vth Computing", section II, with equation (3) in its mux form: the
// printed "carry = sum + ..." breaks X1 + X2 + X3 + X4 + CIN =
// SUM + 2 (CARRY + COUT).

`timescale 1ns/1ps

module ex_cmp42_1 (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);
  input  X1, X2, X3, X4, CIN;
  output SUM, CARRY, COUT;

  assign COUT  = (X1 ^ X2) ? X3 : X1;
  assign SUM   = X1 ^ X2 ^ X3 ^ X4 ^ CIN;
  assign CARRY = (X1 ^ X2 ^ X3 ^ X4) ? CIN : X4;
endmodule
