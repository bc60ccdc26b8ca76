// Verilog model written by `python -m andrive.build`; do not edit.
`timescale 1ns/1ps

module hvfill_1 ();
endmodule
