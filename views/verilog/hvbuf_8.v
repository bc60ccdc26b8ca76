// Verilog model written by `python -m andrive.char`; do not edit.
`timescale 1ns/1ps

module hvbuf_8 (A, X);
  input A;
  output X;
  assign X = A;

  // cell_rise and cell_fall of the typ_3p3V_25C Liberty at 0.1 ns and 0.02 pF
  specify
    (A => X) = (0.150, 0.163);
  endspecify
endmodule
