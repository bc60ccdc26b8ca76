// Verilog model written by `python -m andrive.char`; do not edit.
`timescale 1ns/1ps

module hvtie (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
