// Triangle carrier tri - tref, locked to CLKC, with its corners on step edges.

module carrier (
  input  logic   tick,
  input  longint step,                 // step that ends now
  output real    tri_v                 // tri - tref at the step end
);
  import model_pkg::*;

  real amplitude_v, offset_v;          // peak-to-peak, and the mid level against tref
  longint steps_per_period;

  initial begin
    amplitude_v = coefficient("carrier.amplitude_v");
    offset_v = coefficient("carrier.offset_v");
    steps_per_period = count("carrier.steps");
    tri_v = offset_v - 0.5 * amplitude_v;
  end

  real phase;

  // tri rises while CLKC is high, so it is at its bottom on a rising CLKC edge.
  always @(posedge tick) begin
    phase = real'((step + 1) % steps_per_period) / steps_per_period;
    tri_v = offset_v + amplitude_v * (phase < 0.5 ? 2.0 * phase - 0.5 : 1.5 - 2.0 * phase);
  end

endmodule
