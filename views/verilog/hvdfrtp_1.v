// Verilog model written by `python -m andrive.char`; do not edit.
`timescale 1ns/1ps

module hvdfrtp_1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output Q;
  reg IQ;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;

  // clock-to-Q and reset-to-Q of the typ_3p3V_25C Liberty at 0.1 ns and 0.02 pF
  // setup, hold, recovery and removal of its tables at 0.1 ns on both pins, the larger of rise and fall
  // pulse widths from its min_pulse_width groups
  specify
    (posedge CLK => (Q +: D)) = (0.565, 0.474);
    (negedge RESET_B => (Q +: RESET_B)) = 0.361;
    $setup(D, posedge CLK, 0.009);
    $hold(posedge CLK, D, 0.157);
    $recovery(posedge RESET_B, posedge CLK, -0.127);
    $removal(posedge RESET_B, posedge CLK, 0.159);
    $width(posedge CLK, 0.306);
    $width(negedge CLK, 0.271);
    $width(negedge RESET_B, 0.226);
  endspecify
endmodule
