`timescale 1us/1ps

module rutin_filter_run #(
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
);
  // time units a second
  localparam real TICKS = 1e6;
  localparam real PI = 3.14159265358979323846;
  // the longest ring-down waited for, in periods of the small-signal f0
  localparam real RING_PERIODS = 30.0;

  real iin = 0.0;
  logic range = 1'b0;
  logic k2 = 1'b0, k1 = 1'b0, k0 = 1'b0;
  real ilp, ihp, ibp, inotch, iap;
  logic arm = 1'b0;
  real f0_hz, q;
  logic done;

  rutin_filter #(
    .I0(I0), .RANGE_RATIO(RANGE_RATIO), .UTN(UTN), .UTP(UTP), .ILIM(ILIM),
    .UTN_C(UTN_C), .UTP_C(UTP_C), .C_RATIO(C_RATIO), .CAP_BP(CAP_BP), .CAP_LP(CAP_LP), .CNODE_BP(CNODE_BP), .CNODE_LP(CNODE_LP), .K_UNIT(K_UNIT), .KOUT_UNIT(KOUT_UNIT), .KLP(KLP),
    .GSUM(GSUM), .GOUT(GOUT), .ILEAK_BP(ILEAK_BP), .ILEAK_LP(ILEAK_LP), .STEP(STEP)
  ) dut (
    .iin(iin), .range(range), .k2(k2), .k1(k1), .k0(k0),
    .ilp(ilp), .ihp(ihp), .ibp(ibp), .inotch(inotch), .iap(iap)
  );

  rutin_ringdown ring (.y(ibp), .arm(arm), .f0_hz(f0_hz), .q(q), .done(done));

  string mode, out;
  int range_arg, code;
  real level, f1, f2, stop, sample;

  function logic finite(input real v);
    return v - v == 0.0;
  endfunction

  task automatic require_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing +%s=", name);
  endtask

  task automatic require_real(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing +%s=", name);
  endtask

  task automatic check_outputs();
    if (!(finite(ilp) && finite(ihp) && finite(ibp) && finite(inotch) && finite(iap)))
      $fatal(1, "output not finite at %.6g s: ilp %g ihp %g ibp %g inotch %g iap %g",
             $realtime / TICKS, ilp, ihp, ibp, inotch, iap);
  endtask

  function real period_of(input real i0r);
    real wu_bp, wu_lp;
    wu_bp = i0r * (1.0 / (UTN * (1.0 + i0r / ILIM)) + 1.0 / (UTP * (1.0 + i0r / ILIM))) / CAP_BP;
    wu_lp = wu_bp * CAP_BP / CAP_LP;
    return 2.0 * PI / $sqrt(GSUM * KLP * wu_bp * wu_lp);
  endfunction

  // a step of level, 1% of I0r unless given, and the ring-down it starts
  task automatic run_step();
    real i0r, timeout, deadline;
    i0r = range ? I0 * RANGE_RATIO : I0;
    if (!$value$plusargs("level=%g", level)) level = 0.01 * i0r;
    timeout = RING_PERIODS * period_of(i0r);
    #(1e-3 * TICKS);
    check_outputs();
    iin = level;
    arm = 1'b1;
    deadline = $realtime / TICKS + timeout;
    while (!done && $realtime / TICKS < deadline) begin
      #(100.0 * STEP * TICKS);
      check_outputs();
    end
    if (!done) $fatal(1, "no ring-down measured within %.3g s", timeout);
    if (!(finite(f0_hz) && finite(q))) $fatal(1, "ring-down not measurable: no decaying ring on ibp");
    $display("f0_hz = %.9g", f0_hz);
    $display("q = %.9g", q);
  endtask

  // iin moves on whole steps, where the band-pass output holds still, and rows are taken
  // there; time counts from the start of the tones, one step after the pins are first read
  task automatic run_twotone();
    int fd, n, every;
    real t;
    require_real("level", level);
    require_real("f1", f1);
    require_real("f2", f2);
    require_real("stop", stop);
    require_real("sample", sample);
    if (!$value$plusargs("out=%s", out)) $fatal(1, "missing +out=");
    every = $rtoi(sample / STEP + 0.5);
    if (every < 1 || (every * STEP - sample) / sample > 1e-9 || (every * STEP - sample) / sample < -1e-9)
      $fatal(1, "+sample=%g is not a whole number of steps of %g s", sample, STEP);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    $fwrite(fd, "time bp\n");
    #(STEP * TICKS);
    n = 0;
    t = 0.0;
    while (t <= stop * (1.0 + 1e-12)) begin
      iin = level * ($sin(2.0 * PI * f1 * t) + $sin(2.0 * PI * f2 * t));
      if (n % every == 0) begin
        check_outputs();
        $fwrite(fd, "%.10e %.10e\n", t, ibp);
      end
      #(STEP * TICKS);
      n++;
      t = n * STEP;
    end
    $fclose(fd);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "missing +mode=");
    require_int("range", range_arg);
    require_int("code", code);
    if (range_arg < 0 || range_arg > 1) $fatal(1, "+range=%0d is not 0 or 1", range_arg);
    if (code < 0 || code > 7) $fatal(1, "+code=%0d is not 0 to 7", code);
    range = range_arg[0];
    {k2, k1, k0} = code[2:0];
    if (mode == "step") run_step();
    else if (mode == "twotone") run_twotone();
    else $fatal(1, "+mode=%s is not step or twotone", mode);
    $finish;
  end

endmodule
