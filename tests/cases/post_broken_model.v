// Test input: a Verilog model that does not compile (a missing semicolon
// and no endmodule); the post-layout gate must fail on it.
`timescale 1ns/1ps
module axle_lsup_1 (X, A)
  output X;
  input A;
  buf (X, A);
