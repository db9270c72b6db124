`timescale 1us/1ps

package rutin_unit_pkg;

  // newton stops once its step squared is below TOL; the error left in ln(i) is of the
  // order of that square
  localparam real TOL = 2e-10;
  // beyond 40 UT (n kT/q) no node of the filter is sane
  localparam real YMAX = 40.0;

  function real clamp(input real y);
    return y > YMAX ? YMAX : (y < -YMAX ? -YMAX : y);
  endfunction

  // a start for ln(i/i0) + lam*(i/i0 - 1) = y far from the quiescent point: the lower of
  // two points above the root of this convex law, from which newton descends without
  // overshoot
  function real far_start(input real y, input real lam);
    real u, z, a;
    u = y / (1.0 + lam);
    z = y + lam + $ln(lam);
    a = z > 0.0 ? $ln(1.0 + z) - $ln(lam) : y + lam;
    return a < u ? a : u;
  endfunction

  // both halves of a unit pair on node x:
  //   un  ln(un/i0) + (un - i0)/ilim =  x/utn
  //   up  ln(up/i0) + (up - i0)/ilim = -x/utp
  // solved together by newton on a = ln(un/i0) and b = ln(up/i0)
  task automatic unit_pair(input real x, input real i0, input real utn, input real utp, input real ilim,
                           output real un, output real up);
    real lam, mu, c2, c3, yn, yp, a, b, la, lb, da, db;
    lam = i0 / ilim;
    yn = x / utn;
    yp = -x / utp;
    // near the quiescent point the root's series to third order
    mu = lam / (1.0 + lam);
    c2 = -mu / 2.0;
    c3 = mu * mu / 2.0 - mu / 6.0;
    a = yn / (1.0 + lam);
    b = yp / (1.0 + lam);
    if (a < 1.0 && a > -1.0) a = a * (1.0 + a * (c2 + a * c3));
    else begin
      yn = clamp(yn);
      a = far_start(yn, lam);
    end
    if (b < 1.0 && b > -1.0) b = b * (1.0 + b * (c2 + b * c3));
    else begin
      yp = clamp(yp);
      b = far_start(yp, lam);
    end
    do begin
      la = lam * $exp(a);
      lb = lam * $exp(b);
      da = (a + la - lam - yn) / (1.0 + la);
      db = (b + lb - lam - yp) / (1.0 + lb);
      a = a - da;
      b = b - db;
    end while (da * da + db * db > TOL);
    un = i0 * $exp(a);
    up = i0 * $exp(b);
  endtask

  // x with un(x) - up(x) = target. newton runs on the log m of the smaller half, whose
  // partner then carries i0*(t + e^m) with t = |target|/i0, until
  // ut_big*F(ln(t + e^m)) + ut_small*F(m) = 0 with F(a) = a + lam*(e^a - 1)
  function real s_inv(input real target, input real i0, input real utn, input real utp, input real ilim);
    real lam, t, ut_big, ut_small, m, em, d;
    lam = i0 / ilim;
    t = target / i0;
    if (t >= 0.0) begin
      ut_big = utn;
      ut_small = utp;
    end else begin
      ut_big = utp;
      ut_small = utn;
      t = -t;
    end
    m = -$asinh(t / 2.0) * 2.0 * ut_big / (ut_big + ut_small);
    do begin
      em = $exp(m);
      d = (ut_big * ($ln(t + em) + lam * (t + em - 1.0)) + ut_small * (m + lam * (em - 1.0)))
          / (ut_big * (1.0 + lam * (t + em)) * em / (t + em) + ut_small * (1.0 + lam * em));
      m = m - d;
    end while (d * d > TOL);
    return (target >= 0.0 ? -ut_small : ut_small) * (m + lam * ($exp(m) - 1.0));
  endfunction

endpackage
