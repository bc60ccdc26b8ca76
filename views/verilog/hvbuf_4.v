// Verilog model written by `python -m andrive.build`; do not edit.
`timescale 1ns/1ps

module hvbuf_4 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
