// Verilog model written by `python -m andrive.char`; do not edit.
`timescale 1ns/1ps

module hvfill_2 ();
endmodule
