`timescale 1us/1ps

module rutin_filter #(
  parameter real I0 = 150e-12,
  parameter real RANGE_RATIO = 10.0,
  parameter real UTN = 0.0335,
  parameter real UTP = 0.0345,
  parameter real ILIM = 15e-9,
  parameter real UTN_C = 0.0335,
  parameter real UTP_C = 0.0345,
  parameter real C_RATIO = 1.0,
  parameter real CAP_BP = 1.07e-10,
  parameter real CAP_LP = 1.07e-10,
  parameter real CNODE_BP = 0.0,
  parameter real CNODE_LP = 0.0,
  parameter real K_UNIT = 1.0 / 6,
  parameter real KOUT_UNIT = 1.0 / 6,
  parameter real KLP = 1.0,
  parameter real GSUM = 1.0,
  parameter real GOUT = 1.0,
  parameter real ILEAK_BP = 0.0,
  parameter real ILEAK_LP = 0.0,
  parameter real STEP = 5e-6
) (
  input real iin,
  input logic range,
  input logic k2,
  input logic k1,
  input logic k0,
  output real ilp,
  output real ihp,
  output real ibp,
  output real inotch,
  output real iap
);
  // time units a second
  localparam real TICKS = 1e6;
  // quiet nan
  localparam real NAN = 0.0 / 0.0;

  // icarus 13 misreads $isunknown of a concatenation, hence the vector
  logic [3:0] pins;
  logic known = 1'b0;
  real i0r = NAN, k = NAN, kout = NAN;
  // every cell on a compressed node holds the same unit pair, so the block that drives
  // a node solves it once and passes its sinh and cosh currents on with the voltage
  real vin, vhp, vbp, vlp;
  real s_in, s_hp, s_bp, s_lp, c_bp, c_lp;

  // two-phase step: the band-pass state moves at odd half steps, the low-pass state
  // at whole steps, so each integrator reads settled nodes
  logic phase = 1'b0;
  always #(STEP * TICKS / 2.0) phase = ~phase;

  // the pins are decoded on the band-pass edge, with the states, so no integrator reads
  // a half-decoded pin. an unknown pin leaves the bias undefined, which makes every
  // output NaN and holds both states; so does the time before the first edge.
  assign pins = {range, k2, k1, k0};

  always @(posedge phase)
    if ($isunknown(pins)) begin
      known <= 1'b0;
      i0r <= NAN;
      k <= NAN;
      kout <= NAN;
    end else begin
      known <= 1'b1;
      i0r <= range ? I0 * RANGE_RATIO : I0;
      k <= K_UNIT * (pins[2:0] + 1);
      kout <= KOUT_UNIT * (pins[2:0] + 1);
    end

  rutin_compressor #(.UTN(UTN), .UTP(UTP), .ILIM(ILIM)) compressor (
    .i0r(i0r), .iin(iin), .vin(vin), .s_in(s_in)
  );

  rutin_summer #(.UTN(UTN), .UTP(UTP), .ILIM(ILIM), .KLP(KLP), .GSUM(GSUM)) summer (
    .i0r(i0r), .k(k), .s_in(s_in), .s_bp(s_bp), .s_lp(s_lp), .vhp(vhp), .s_hp(s_hp)
  );

  rutin_integrator #(.UTN(UTN), .UTP(UTP), .ILIM(ILIM), .UTN_C(UTN_C), .UTP_C(UTP_C), .C_RATIO(C_RATIO), .CAP(CAP_BP), .CNODE(CNODE_BP), .ILEAK(ILEAK_BP), .STEP(STEP)) integrator_bp (
    .clk(phase), .run(known), .i0r(i0r), .s_in(s_hp), .vout(vbp), .s_out(s_bp), .c_out(c_bp)
  );

  rutin_integrator #(.UTN(UTN), .UTP(UTP), .ILIM(ILIM), .UTN_C(UTN_C), .UTP_C(UTP_C), .C_RATIO(C_RATIO), .CAP(CAP_LP), .CNODE(CNODE_LP), .ILEAK(ILEAK_LP), .STEP(STEP)) integrator_lp (
    .clk(~phase), .run(known), .i0r(i0r), .s_in(s_bp), .vout(vlp), .s_out(s_lp), .c_out(c_lp)
  );

  rutin_expander expander_lp (.gain(GOUT), .s_in(s_lp), .iout(ilp));
  rutin_expander expander_hp (.gain(GOUT), .s_in(s_hp), .iout(ihp));
  rutin_expander expander_bp (.gain(GOUT * kout), .s_in(s_bp), .iout(ibp));

  assign inotch = ihp + ilp;
  assign iap = ihp + ilp - ibp;

endmodule
