`timescale 1us/1ps

module rutin_summer #(
  parameter real UTN = 0.0335,
  parameter real UTP = 0.0345,
  parameter real ILIM = 15e-9,
  parameter real KLP = 1.0,
  parameter real GSUM = 1.0
) (
  input real i0r,
  input real k,
  input real s_in,
  input real s_bp,
  input real s_lp,
  output real vhp,
  output real s_hp
);
  import rutin_unit_pkg::*;

  // s(vhp) = GSUM*(2*s(vin) - K*s(vbp) - KLP*s(vlp))
  assign s_hp = GSUM * (2.0 * s_in - k * s_bp - KLP * s_lp);
  assign vhp = s_inv(s_hp, i0r, UTN, UTP, ILIM);

endmodule
