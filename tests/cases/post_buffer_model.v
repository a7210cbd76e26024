// Test input for the post-layout gate's own tests: the logic of
// axle_lsup_1 (X = A) with a fixed 0.1 ns delay.  The gate itself compares
// against the project's Verilog model (lib/axle.v), not this file.
`timescale 1ns/1ps
module axle_lsup_1 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
