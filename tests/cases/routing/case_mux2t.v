// ----------------------------------------------------------------------
// case_mux2t.v  behaviour of the transmission-gate mux
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_mux2t (A0, A1, S, X);
  input  A0, A1, S;
  output X;

  assign X = S ? A1 : A0;
endmodule
