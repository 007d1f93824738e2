// ---------------------------------------------------------------------------
// inverter.v    one-bit logic for the d_cosim cases
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module inverter (input a, output y);
  assign y = ~a;
endmodule
