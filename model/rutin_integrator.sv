`timescale 1us/1ps

module rutin_integrator #(
  parameter real UTN = 0.0335,
  parameter real UTP = 0.0345,
  parameter real ILIM = 15e-9,
  parameter real UTN_C = 0.0335,
  parameter real UTP_C = 0.0345,
  parameter real C_RATIO = 1.0,
  parameter real CAP = 1.07e-10,
  parameter real CNODE = 0.0,
  parameter real ILEAK = 0.0,
  parameter real STEP = 5e-6
) (
  input logic clk,
  input logic run,
  input real i0r,
  input real s_in,
  output real vout,
  output real s_out,
  output real c_out
);
  import rutin_unit_pkg::*;

  // the cosh cell's halves, weighted p over n by C_RATIO and summing to 2*I0r at rest
  localparam real AN_C = 2.0 / (1.0 + C_RATIO);
  localparam real AP_C = 2.0 * C_RATIO / (1.0 + C_RATIO);

  real un, up, cn, cp, s_node, xn, nn, np, slope;

  // starts at vq
  initial begin
    vout = 0.0;
    s_node = 0.0;
  end

  // CNODE*dxn/dt = s(vin) - s(xn) on the compressed node inside the loop, stepped exactly
  // for its present slope so that a fast node stays stable; CAP*dvout/dt = 2*I0r*s(xn)/c(vout) + ILEAK
  always @(posedge clk)
    if (run) begin
      if (CNODE > 0.0) begin
        xn = s_inv(s_node, i0r, UTN, UTP, ILIM);
        unit_pair(xn, i0r, UTN, UTP, ILIM, nn, np);
        slope = nn / (UTN * (1.0 + nn / ILIM)) + np / (UTP * (1.0 + np / ILIM));
        s_node = s_in + (s_node - s_in) * $exp(-slope * STEP / CNODE);
      end else s_node = s_in;
      vout <= vout + STEP * (2.0 * i0r * s_node / c_out + ILEAK) / CAP;
    end

  // the sinh cells that read the state, and the cosh cell with its own law
  always @(vout, i0r) begin
    unit_pair(vout, i0r, UTN, UTP, ILIM, un, up);
    unit_pair(vout, i0r, UTN_C, UTP_C, ILIM, cn, cp);
    s_out = un - up;
    c_out = AN_C * cn + AP_C * cp;
  end

endmodule
