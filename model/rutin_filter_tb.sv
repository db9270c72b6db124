`timescale 1us/1ps

module rutin_filter_tb;
  // time units a second
  localparam real TICKS = 1e6;
  localparam real PI = 3.14159265358979323846;
  localparam real F0_TOL = 0.005;
  localparam real Q_TOL = 0.02;
  localparam real GAIN_TOL = 0.02;

  real iin = 0.0;
  logic range = 1'b0;
  logic k2 = 1'b0, k1 = 1'b1, k0 = 1'b0;
  real ilp, ihp, ibp, inotch, iap;
  logic arm = 1'b0;
  real f0_hz, q;
  logic done;

  rutin_filter dut (
    .iin(iin), .range(range), .k2(k2), .k1(k1), .k0(k0),
    .ilp(ilp), .ihp(ihp), .ibp(ibp), .inotch(inotch), .iap(iap)
  );

  rutin_ringdown ring (.y(ibp), .arm(arm), .f0_hz(f0_hz), .q(q), .done(done));

  int failures = 0;
  real direction = 1.0;
  // the finite check is off before the pins are first read and while a test drives
  // a pin unknown
  logic pins_known = 1'b0;
  int not_finite = 0;
  real first_not_finite;

  function logic finite(input real v);
    return v - v == 0.0;
  endfunction

  function logic is_nan(input real v);
    return v != v;
  endfunction

  always @(ilp, ihp, ibp, inotch, iap)
    if (pins_known && !(finite(ilp) && finite(ihp) && finite(ibp) && finite(inotch) && finite(iap))) begin
      if (not_finite == 0) first_not_finite = $realtime / TICKS;
      not_finite++;
    end

  // the small-signal figures, from the model's own parameters
  function real i0r_of(input logic r);
    return r ? dut.I0 * dut.RANGE_RATIO : dut.I0;
  endfunction

  function real wu_of(input logic r, input real cap);
    real i0r;
    i0r = i0r_of(r);
    return i0r * (1.0 / (dut.UTN * (1.0 + i0r / dut.ILIM)) + 1.0 / (dut.UTP * (1.0 + i0r / dut.ILIM))) / cap;
  endfunction

  function real w0_of(input logic r);
    return $sqrt(dut.GSUM * dut.KLP * wu_of(r, dut.CAP_BP) * wu_of(r, dut.CAP_LP));
  endfunction

  function real q_of(input logic r, input int code);
    return w0_of(r) / (dut.GSUM * dut.K_UNIT * (code + 1) * wu_of(r, dut.CAP_BP));
  endfunction

  task automatic check(input string what, input real got, input real want, input real tol);
    real err;
    err = (got - want) / want;
    if (finite(got) && err <= tol && err >= -tol)
      $display("PASS %s: %.6g against %.6g (%+.3f%%)", what, got, want, 100.0 * err);
    else begin
      $display("FAIL %s: %.6g against %.6g, beyond %.1f%%", what, got, want, 100.0 * tol);
      failures++;
    end
  endtask

  task automatic set_pins(input logic r, input int code);
    range = r;
    {k2, k1, k0} = code[2:0];
  endtask

  task automatic wait_s(input real seconds);
    #(seconds * TICKS);
  endtask

  // a step of 1% of I0r, alternately up and down, and the ring-down it starts
  task automatic ring_case(input logic r, input int code);
    real period, deadline;
    string name;
    name = $sformatf("range=%0d code=%0d", r, code);
    set_pins(r, code);
    iin = iin + direction * 0.01 * i0r_of(r);
    direction = -direction;
    arm = 1'b1;
    period = 2.0 * PI / w0_of(r);
    deadline = $realtime / TICKS + 3.0 * ring.EXTREMA * period;
    while (!done && $realtime / TICKS < deadline) wait_s(100.0 * dut.STEP);
    if (!done) begin
      $display("FAIL ring-down %s: no measurement within %.3g s", name, 3.0 * ring.EXTREMA * period);
      failures++;
    end else begin
      check({"f0 ", name}, f0_hz, w0_of(r) / (2.0 * PI), F0_TOL);
      check({"q ", name}, q, q_of(r, code), Q_TOL);
    end
    arm = 1'b0;
    wait_s(dut.STEP);
  endtask

  // an output's gain at f0 as a phasor over the input's, within GAIN_TOL of its own size.
  // the notch is near null at f0, so its size is the high-pass gain's.
  task automatic check_gain(input string what, input real got_re, input real got_im,
                            input real want_re, input real want_im, input real size);
    real err;
    err = $sqrt((got_re - want_re) ** 2 + (got_im - want_im) ** 2) / size;
    if (finite(err) && err <= GAIN_TOL)
      $display("PASS %s: %.6g%+.6gj against %.6g%+.6gj (%.3f%%)", what, got_re, got_im, want_re, want_im, 100.0 * err);
    else begin
      $display("FAIL %s: %.6g%+.6gj against %.6g%+.6gj, beyond %.1f%%", what, got_re, got_im, want_re, want_im, 100.0 * GAIN_TOL);
      failures++;
    end
  endtask

  // a sine at the analytic f0, settled for twelve decay times, then locked in over whole
  // periods. input and samples fall a quarter step after the low-pass edge, clear of both.
  task automatic sine_case(input logic r, input int code);
    real amp, w, t, settle, k, kout, wu_bp, wu_lp, y;
    real re[0:4], im[0:4], want_re[0:4], want_im[0:4], size[0:4];
    string name[0:4];
    int n, count;
    amp = 0.01 * i0r_of(r);
    w = w0_of(r);
    settle = 12.0 * 2.0 * q_of(r, code) / w;
    k = dut.K_UNIT * (code + 1);
    kout = dut.KOUT_UNIT * (code + 1);
    wu_bp = wu_of(r, dut.CAP_BP);
    wu_lp = wu_of(r, dut.CAP_LP);
    // bp, lp, hp, notch = hp + lp, ap = hp + lp - bp
    name[0] = "bp";
    want_re[0] = dut.GOUT * kout / k;
    want_im[0] = 0.0;
    name[1] = "lp";
    want_re[1] = 0.0;
    want_im[1] = -dut.GOUT * wu_lp / (k * w);
    name[2] = "hp";
    want_re[2] = 0.0;
    want_im[2] = dut.GOUT * w / (k * wu_bp);
    name[3] = "notch";
    want_re[3] = 0.0;
    want_im[3] = want_im[2] + want_im[1];
    name[4] = "ap";
    want_re[4] = -want_re[0];
    want_im[4] = want_im[3];
    for (int o = 0; o < 5; o++) begin
      re[o] = 0.0;
      im[o] = 0.0;
      size[o] = $sqrt(want_re[o] ** 2 + want_im[o] ** 2);
    end
    size[3] = size[2];
    set_pins(r, code);
    wait_s(dut.STEP / 4.0);
    count = 0;
    n = 0;
    t = 0.0;
    while (t < settle + 10.0 * 2.0 * PI / w) begin
      iin = amp * $sin(w * t);
      if (t >= settle) begin
        for (int o = 0; o < 5; o++) begin
          y = o == 0 ? ibp : o == 1 ? ilp : o == 2 ? ihp : o == 3 ? inotch : iap;
          re[o] = re[o] + y * $sin(w * t);
          im[o] = im[o] + y * $cos(w * t);
        end
        count++;
      end
      wait_s(dut.STEP);
      n++;
      t = n * dut.STEP;
    end
    iin = 0.0;
    for (int o = 0; o < 5; o++)
      check_gain($sformatf("%s gain at f0 range=%0d code=%0d", name[o], r, code),
                 2.0 * re[o] / (count * amp), 2.0 * im[o] / (count * amp), want_re[o], want_im[o], size[o]);
    wait_s(3.0 * dut.STEP / 4.0);
  endtask

  // an X or Z on any static pin must make every output NaN, and the filter recover after it
  task automatic pin_case(input int pin, input logic value);
    logic saved;
    string name;
    pins_known = 1'b0;
    case (pin)
      0: begin name = "range"; saved = range; range = value; end
      1: begin name = "k2"; saved = k2; k2 = value; end
      2: begin name = "k1"; saved = k1; k1 = value; end
      default: begin name = "k0"; saved = k0; k0 = value; end
    endcase
    name = $sformatf("%s=%b", name, value);
    wait_s(2.0 * dut.STEP);
    if (is_nan(ilp) && is_nan(ihp) && is_nan(ibp) && is_nan(inotch) && is_nan(iap))
      $display("PASS %s: every output NaN", name);
    else begin
      $display("FAIL %s: outputs %g %g %g %g %g, not all NaN", name, ilp, ihp, ibp, inotch, iap);
      failures++;
    end
    case (pin)
      0: range = saved;
      1: k2 = saved;
      2: k1 = saved;
      default: k0 = saved;
    endcase
    wait_s(2.0 * dut.STEP);
    pins_known = 1'b1;
    if (finite(ilp) && finite(ihp) && finite(ibp) && finite(inotch) && finite(iap))
      $display("PASS %s released: every output finite", name);
    else begin
      $display("FAIL %s released: outputs %g %g %g %g %g", name, ilp, ihp, ibp, inotch, iap);
      failures++;
    end
  endtask

  initial begin
    wait_s(dut.STEP);
    pins_known = 1'b1;
    wait_s(1e-3);
    ring_case(1'b0, 2);
    ring_case(1'b0, 5);
    ring_case(1'b1, 2);
    ring_case(1'b1, 5);
    sine_case(1'b1, 2);
    sine_case(1'b1, 5);
    for (int pin = 0; pin < 4; pin++) begin
      pin_case(pin, 1'bx);
      pin_case(pin, 1'bz);
    end
    if (not_finite == 0)
      $display("PASS outputs finite throughout");
    else begin
      $display("FAIL outputs not finite %0d times, first at %.6g s", not_finite, first_not_finite);
      failures++;
    end
    if (failures > 0) $fatal(1, "FAIL rutin_filter: %0d checks failed", failures);
    $display("PASS rutin_filter");
    $finish;
  end

endmodule
