// ----------------------------------------------------------------------
// case_inv.v  behaviour of the inverter
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module case_inv (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
