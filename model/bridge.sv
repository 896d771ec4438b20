// H-bridge with dead time, linear leg edges and switch resistance, as a Thevenin source across the receiver.

module bridge (
  input  logic   tick,
  input  longint step,                 // step that starts now
  input  logic   high,                 // comparator output at the start
  input  int     edge_count,
  input  real    edge_time,
  input  logic   edge_high,
  output real    source_v,             // open-circuit OUTP - OUTN at the step end
  output real    source_area,          // and its area and moment over the step
  output real    source_moment,
  output real    source_ohm            // high-side plus low-side switch
);
  import model_pkg::*;

  localparam int DEPTH = 8;            // leg edges in flight

  real h, pvdd, dead_time, ramp_time;
  real level;                          // -1 or +1 once every earlier edge has finished
  real onset [0:DEPTH-1];              // leg edges in flight: start of the ramp and the level it ends at
  real target [0:DEPTH-1];
  int pending, taken;
  logic started = 1'b0;

  initial begin
    h = coefficient("step_s");
    pvdd = coefficient("pvdd");
    dead_time = 1e-9 * coefficient("bridge.dead_time_ns");
    ramp_time = 1e-9 * coefficient("bridge.edge_ns") / 0.8;   // edge_ns runs from 10 % to 90 %
    source_ohm = coefficient("bridge.r_high_ohm") + coefficient("bridge.r_low_ohm");
    pending = 0;
    taken = 0;
  end

  // RAMP INTEGRALS
  // A leg edge is a ramp from 0 to 1 that starts at ramp_start and lasts ramp_time. ramp_area is its
  // integral up to t, and ramp_area2 the integral of that.
  function automatic real ramp(real ramp_start, real t);
    if (t <= ramp_start)
      return 0.0;
    if (t >= ramp_start + ramp_time)
      return 1.0;
    return (t - ramp_start) / ramp_time;
  endfunction

  function automatic real ramp_area(real ramp_start, real t);
    if (t <= ramp_start)
      return 0.0;
    if (t >= ramp_start + ramp_time)
      return t - ramp_start - 0.5 * ramp_time;
    return (t - ramp_start) * (t - ramp_start) / (2.0 * ramp_time);
  endfunction

  function automatic real ramp_area2(real ramp_start, real t);
    real late;
    if (t <= ramp_start)
      return 0.0;
    if (t >= ramp_start + ramp_time) begin
      late = t - ramp_start - 0.5 * ramp_time;
      return ramp_time * ramp_time / 24.0 + late * late / 2.0;
    end
    return (t - ramp_start) * (t - ramp_start) * (t - ramp_start) / (6.0 * ramp_time);
  endfunction

  real t0, t1, previous, jump, area, moment;

  always @(posedge tick) begin
    t0 = step * h;
    t1 = t0 + h;
    if (!started) begin
      level = high ? 1.0 : -1.0;
      started = 1'b1;
    end

    // DEAD TIME
    // Both legs stay at the rail they leave for the dead time, then ramp together.
    if (edge_count != taken) begin
      if (edge_count != taken + 1)
        $fatal(1, "the bridge missed a comparator edge");
      if (pending == DEPTH)
        $fatal(1, "more than %0d leg edges in flight", DEPTH);
      if (edge_time + dead_time < t0)
        $fatal(1, "a leg edge falls before its own step, which is too long");
      onset[pending] = edge_time + dead_time;
      target[pending] = edge_high ? 1.0 : -1.0;
      pending++;
      taken = edge_count;
    end

    // SOURCE OVER THE STEP
    source_v = level;
    area = level * h;
    moment = level * h * h / 2.0;
    previous = level;
    for (int k = 0; k < pending; k++) begin
      jump = target[k] - previous;
      source_v += jump * ramp(onset[k], t1);
      area += jump * (ramp_area(onset[k], t1) - ramp_area(onset[k], t0));
      moment += jump * (ramp_area2(onset[k], t1) - ramp_area2(onset[k], t0) - h * ramp_area(onset[k], t0));
      previous = target[k];
    end
    source_v *= pvdd;
    source_area = pvdd * area;
    source_moment = pvdd * moment;

    // FINISHED EDGES
    while (pending > 0 && onset[0] + ramp_time <= t1) begin
      level = target[0];
      for (int k = 1; k < pending; k++) begin
        onset[k - 1] = onset[k];
        target[k - 1] = target[k];
      end
      pending--;
    end
  end

endmodule
