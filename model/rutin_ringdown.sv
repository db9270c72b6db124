`timescale 1us/1ps

module rutin_ringdown #(
  // five at least, for two crossings after the first level
  parameter int EXTREMA = 6
) (
  input real y,
  input logic arm,
  output real f0_hz,
  output real q,
  output logic done
);
  // time units a second
  localparam real TICKS = 1e6;
  localparam real PI = 3.14159265358979323846;
  // quiet nan
  localparam real NAN = 0.0 / 0.0;

  real ext_y[0:EXTREMA-1];
  real t0, t1, y1, y2, level, p, t_cross;
  real cross_first, cross_last;
  real wd, sigma, w0;
  int samples, extrema, crossings;
  logic alternating;

  initial done = 1'b0;

  // a measurement starts when arm rises and holds until arm falls
  always @(arm) begin
    samples = 0;
    extrema = 0;
    crossings = 0;
    done = 1'b0;
  end

  // one sample each time y moves, which the filter does once a step
  always @(y) if (arm && !done) begin
    t0 = $realtime / TICKS;
    // extremum at the previous sample, its value from a parabola through three
    if (samples >= 2 && (y1 - y2) * (y - y1) < 0.0) begin
      p = 0.5 * (y2 - y) / (y2 - 2.0 * y1 + y);
      ext_y[extrema] = y1 - 0.25 * (y2 - y) * p;
      // the level the ring decays to, from the last three extrema in geometric progression.
      // any response of a second-order filter to a step is one damped sinusoid about a
      // level; the last three, not the first, keep the even-order distortion of the early
      // ring out of the level, which matters on a strongly damped tail.
      if (extrema >= 2)
        level = (ext_y[extrema-2] * ext_y[extrema] - ext_y[extrema-1] * ext_y[extrema-1])
                / (ext_y[extrema-2] + ext_y[extrema] - 2.0 * ext_y[extrema-1]);
      extrema++;
      if (extrema == EXTREMA) conclude();
    end
    // crossings of the level, from the third extremum on
    if (!done && extrema >= 3 && samples >= 1 && (y1 - level) * (y - level) < 0.0) begin
      t_cross = t1 + (t0 - t1) * (y1 - level) / (y1 - y);
      if (crossings == 0) cross_first = t_cross;
      cross_last = t_cross;
      crossings++;
    end
    y2 = y1;
    y1 = y;
    t1 = t0;
    samples++;
  end

  function real magnitude(input real v);
    return v < 0.0 ? -v : v;
  endfunction

  // zero-crossing period for the damped frequency, log decrement of the extrema for sigma
  task conclude();
    alternating = 1'b1;
    for (int n = 2; n < EXTREMA - 1; n++)
      if ((ext_y[n] - level) * (ext_y[n+1] - level) >= 0.0) alternating = 1'b0;
    wd = PI * (crossings - 1) / (cross_last - cross_first);
    sigma = wd / PI * $ln(magnitude(ext_y[2] - level) / magnitude(ext_y[EXTREMA-1] - level)) / (EXTREMA - 3);
    w0 = $sqrt(wd * wd + sigma * sigma);
    if (alternating && crossings == EXTREMA - 3 && wd > 0.0 && sigma > 0.0) begin
      f0_hz = w0 / (2.0 * PI);
      q = w0 / (2.0 * sigma);
    end else begin
      // a ring that does not decay, alternate or cross the level
      f0_hz = NAN;
      q = NAN;
    end
    done = 1'b1;
  endtask

endmodule
