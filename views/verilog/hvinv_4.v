// Verilog model written by `python -m andrive.build`; do not edit.
`timescale 1ns/1ps

module hvinv_4 (A, Y);
  input A;
  output Y;
  assign Y = !A;
endmodule
