`timescale 1us/1ps

module rutin_compressor #(
  parameter real UTN = 0.0335,
  parameter real UTP = 0.0345,
  parameter real ILIM = 15e-9
) (
  input real i0r,
  input real iin,
  output real vin,
  output real s_in
);
  import rutin_unit_pkg::*;

  // two units a half: 2*s(vin) = iin
  assign s_in = iin / 2.0;
  assign vin = s_inv(s_in, i0r, UTN, UTP, ILIM);

endmodule
