// ----------------------------------------------------------------------
// ex_mux2t_1.v  behaviour of the transmission-gate 2:1 mux
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module ex_mux2t_1 (A0, A1, S, X);
  input  A0, A1, S;
  output X;

  assign X = S ? A1 : A0;
endmodule
