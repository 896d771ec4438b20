// Fully differential integrator with a single-pole OTA, resistor inputs, C and Rz as feedback, and clamps.

module integrator #(
  parameter string NAME = "int1",
  parameter bit FEEDBACK = 1,          // second input resistor, Rf in int1
  parameter bit ZERO = 0               // Rz in series with C, in int2
) (
  input  logic tick,
  input  real  a_v,                    // input a at the step end, its area and moment over the step
  input  real  a_area,
  input  real  a_moment,
  input  real  a_source_ohm,           // series resistance of whatever drives input a
  input  real  b_v,
  input  real  b_area,
  input  real  b_moment,
  output real  y_v,                    // differential output at the step end, its area and moment
  output real  y_area,
  output real  y_moment
);
  import model_pkg::*;

  real h, r_in, g_a, g_b, c, r_zero, gain, unity, clamp_v;
  real r_parallel, noise_gain, kappa, tau, decay, lag;
  real weight [0:2];
  logic started = 1'b0;

  // STATE
  real charge;
  real target;                         // output the OTA settles towards

  initial begin
    h = coefficient("step_s");
    r_in = coefficient({NAME, ".r_in"});
    g_b = FEEDBACK ? 1.0 / coefficient({NAME, ".r_fb"}) : 0.0;
    c = coefficient({NAME, ".c"});
    r_zero = ZERO ? coefficient({NAME, ".r_zero"}) : 0.0;
    gain = coefficient({NAME, ".gain"});
    unity = 2.0 * 3.141592653589793 * coefficient({NAME, ".gbw_hz"});
    clamp_v = coefficient({NAME, ".clamp_v"});
    charge = 0.0;
    target = 0.0;
    y_v = 0.0;
  end

  // NETWORK EQUATIONS
  // The OTA is y = -A0 / (1 + s A0 / wt) * g, with g the differential summing node. Taking
  // charge = q + y / (wt R||), where q is the charge on C, removes dy/dt from the charge balance:
  //   d charge / dt = -sum(v / R) - y / (A0 R||)
  //   tau dy / dt   = (charge / C - Rz sum(v / R)) / kappa - y
  // Both are solved exactly over a step, so the step need not be shorter than tau.
  task automatic derive_constants();
    g_a = 1.0 / (r_in + a_source_ohm);
    r_parallel = 1.0 / (g_a + g_b);
    noise_gain = 1.0 + r_zero / r_parallel;
    kappa = 1.0 + noise_gain / gain + 1.0 / (unity * r_parallel * c);
    tau = noise_gain / (unity * kappa);
    lag = h / tau;
    decay = $exp(-lag);
    for (int k = 0; k < 3; k++)
      weight[k] = lag * decay_moment(k, lag);
  endtask

  real current_next, current_area, current_moment;
  real charge_next, charge_area, target_next, target_mean, curvature, slope, y_next;

  always @(posedge tick) begin
    // The source resistance is a port, so it is read on the first step.
    if (!started) begin
      derive_constants();
      started = 1'b1;
    end

    // INPUT CURRENT
    current_next = g_a * a_v + g_b * b_v;
    current_area = g_a * a_area + g_b * b_area;
    current_moment = g_a * a_moment + g_b * b_moment;

    // CHARGE
    charge_next = charge - current_area - h * y_v / (gain * r_parallel);
    charge_area = h * charge - current_moment - 0.5 * h * h * y_v / (gain * r_parallel);
    target_next = (charge_next / c - r_zero * current_next) / kappa;

    // CLAMPS
    // Past clamp_v the clamp devices carry the input current around C, so the charge stops there.
    // In int2 they sit across C alone, so Rz still carries the input current and the output
    // turns as soon as the input does.
    if (target_next > clamp_v || target_next < -clamp_v) begin
      target_next = target_next > 0.0 ? clamp_v : -clamp_v;
      charge_next = c * (kappa * target_next + r_zero * current_next);
    end
    target_mean = (charge_area / c - r_zero * current_area) / (kappa * h);

    // OTA SETTLING
    // The target is taken as the quadratic through its two ends with the exact mean. The area of
    // y comes from the lag equation itself, so int2 integrates exactly what int1 put out.
    curvature = 3.0 * (target + target_next) - 6.0 * target_mean;
    slope = target_next - target - curvature;
    y_next = decay * y_v + weight[0] * target_next - weight[1] * (slope + 2.0 * curvature) + weight[2] * curvature;
    y_area = h * target_mean - tau * (y_next - y_v);
    y_moment = quadratic_moment(y_v, y_next, y_area / h, h);

    charge = charge_next;
    target = target_next;
    y_v = y_next;
  end

endmodule
