`timescale 1us/1ps

module rutin_expander (
  input real gain,
  input real s_in,
  output real iout
);

  assign iout = gain * s_in;

endmodule
