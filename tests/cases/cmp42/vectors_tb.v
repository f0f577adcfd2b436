// ----------------------------------------------------------------------
// vectors_tb.v  all 32 input vectors of the 4:2 compressor
// ----------------------------------------------------------------------

// Each vector is held to equations (1) to (3), written here on their own,
// and to X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT). Ends with
// $fatal where any vector misses.

`timescale 1ns/1ps

module vectors_tb;
  reg  [4:0] inputs;
  wire       sum, carry, cout;
  integer    vector, equations, identity;
  reg        x1, x2, x3, x4, cin, t, want_cout, want_sum, want_carry;

  ex_cmp42_1 dut (.X1(inputs[4]), .X2(inputs[3]), .X3(inputs[2]), .X4(inputs[1]),
                  .CIN(inputs[0]), .SUM(sum), .CARRY(carry), .COUT(cout));

  initial begin
    equations = 0;
    identity  = 0;
    for (vector = 0; vector < 32; vector = vector + 1) begin
      inputs = vector;
      #1;
      {x1, x2, x3, x4, cin} = inputs;
      t          = x1 ^ x2 ^ x3 ^ x4;
      want_cout  = ((x1 ^ x2) & x3) | (~(x1 ^ x2) & x1);
      want_sum   = t ^ cin;
      want_carry = (t & cin) | (~t & x4);
      if (cout !== want_cout || sum !== want_sum || carry !== want_carry) begin
        equations = equations + 1;
        $display("vectors: %b misses equations (1) to (3): SUM %b CARRY %b COUT %b", inputs, sum, carry, cout);
      end
      if (x1 + x2 + x3 + x4 + cin !== sum + 2 * (carry + cout)) begin
        identity = identity + 1;
        $display("vectors: %b misses the sum identity", inputs);
      end
    end
    $display("vectors: %0d of 32 vectors miss equations (1) to (3), %0d miss the sum identity", equations, identity);
    if (equations || identity) $fatal(1, "vectors: the model fails");
    $finish;
  end
endmodule
