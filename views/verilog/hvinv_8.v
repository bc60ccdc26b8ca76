// Verilog model written by `python -m andrive.char`; do not edit.
`timescale 1ns/1ps

module hvinv_8 (A, Y);
  input A;
  output Y;
  assign Y = !A;

  // cell_rise and cell_fall of the typ_3p3V_25C Liberty at 0.1 ns and 0.02 pF
  specify
    (A => Y) = (0.043, 0.035);
  endspecify
endmodule
