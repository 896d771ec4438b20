// Receiver, a resistance in series with an inductance between OUTP and OUTN, driven by the bridge.

module receiver (
  input  logic tick,
  input  real  source_v,               // bridge open-circuit voltage at the step end
  input  real  source_area,
  input  real  source_moment,
  input  real  source_ohm,
  output real  current,                // from OUTP into the receiver, at the step end
  output real  v,                      // OUTP - OUTN at the step end, its area and moment
  output real  v_area,
  output real  v_moment
);
  import model_pkg::*;

  real h, r, l, tau, decay, weight_level, weight_rate;
  logic started = 1'b0;

  initial begin
    h = coefficient("step_s");
    r = coefficient("load.r_ohm");
    l = coefficient("load.l_h");
    current = 0.0;
    v = 0.0;
  end

  real level, rate, current_next, current_area, current_moment;

  // L di/dt = source - (R + Rsw) i. The source enters through its area and moment, which is
  // exact for a source linear inside the step and good to (h / tau)**2 otherwise.
  always @(posedge tick) begin
    if (!started) begin
      tau = l / (r + source_ohm);
      decay = $exp(-h / tau);
      weight_level = h / l * decay_moment(0, h / tau);
      weight_rate = h * h / l * decay_moment(1, h / tau);
      started = 1'b1;
    end

    // SOURCE AS A LINE
    // level + rate * (t_end - t) has the same area and moment as the source.
    level = 4.0 * source_area / h - 6.0 * source_moment / (h * h);
    rate = 12.0 * source_moment / (h * h * h) - 6.0 * source_area / (h * h);

    // CURRENT
    current_next = decay * current + weight_level * level + weight_rate * rate;
    current_area = (source_area - l * (current_next - current)) / (r + source_ohm);
    current_moment = h * h * (2.0 * current + current_next) / 6.0;

    // TERMINAL VOLTAGE
    v = source_v - source_ohm * current_next;
    v_area = r * current_area + l * (current_next - current);
    v_moment = r * current_moment + l * (current_area - h * current);
    current = current_next;
  end

endmodule
