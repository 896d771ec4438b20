// Coefficient access and the exponential step weights shared by the loop model's blocks.

package model_pkg;

  // COEFFICIENTS
  // Every coefficient comes from a plusarg. A missing one stops the run, so a model never
  // quietly runs on a default.
  function automatic real coefficient(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "coefficient +%s= is missing", name);
    return value;
  endfunction

  function automatic longint count(string name);
    longint value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "count +%s= is missing", name);
    return value;
  endfunction

  function automatic string path(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "file +%s= is missing", name);
    return value;
  endfunction

  // STEP WEIGHTS
  // decay_moment(k, a) is the integral of r**k * exp(-a * r) for r from 0 to 1, where r is the
  // time left to the end of the step in steps and a is the step over the time constant. The
  // series avoids the cancellation of the closed forms at small a.
  function automatic real decay_moment(int k, real a);
    real term, sum;
    if (a < 0.5) begin
      term = 1.0;
      sum = 1.0 / (k + 1);
      for (int n = 1; n < 30; n++) begin
        term = -term * a / n;
        sum += term / (n + k + 1);
      end
      return sum;
    end
    case (k)
      0: return (1.0 - $exp(-a)) / a;
      1: return (1.0 - $exp(-a) * (1.0 + a)) / (a * a);
      default: return (2.0 - $exp(-a) * (a * a + 2.0 * a + 2.0)) / (a * a * a);
    endcase
  endfunction

  // Moment about the end of a step of length h (the integral of (h - s) * v(s)) of the quadratic
  // v that starts at first, ends at last and has the given mean.
  function automatic real quadratic_moment(real first, real last, real mean, real h);
    real curvature, slope;
    curvature = 3.0 * (first + last) - 6.0 * mean;
    slope = last - first - curvature;
    return h * h * (first / 2.0 + slope / 6.0 + curvature / 12.0);
  endfunction

endpackage
