// Real-number model of the varpwm loop, advanced in fixed steps with exact leg-voltage areas.

module varpwm_model;
  import model_pkg::*;

  // Signals pass between blocks as their value at the step end, their area over the step and
  // their moment about the step end (the integral of (t_end - t) * v). The blocks run once a
  // step in loop order. A crossing found in one step moves the legs in a later one, because
  // the runner picks a step no longer than the comparator delay plus the dead time.

  logic carrier_tick = 1'b0, bridge_tick = 1'b0, load_tick = 1'b0;
  logic int1_tick = 1'b0, int2_tick = 1'b0, core_tick = 1'b0;
  longint step;

  real h, tone_v, tone_hz, board_ohm;
  real input_v, input_area, input_moment, input_last;
  real noise_last, noise_next;
  longint steps, noise_steps;
  int noise_file, record_file;

  // BLOCKS
  real tri_v, int1_v, int1_area, int1_moment, filter_v;
  real source_v, source_area, source_moment, source_ohm;
  real leg_v, leg_area, leg_moment;
  logic high, edge_high;
  int edge_count;
  real edge_time;

  carrier carrier (.tick(carrier_tick), .step(step), .tri_v(tri_v));

  bridge bridge (
    .tick(bridge_tick), .step(step), .high(high),
    .edge_count(edge_count), .edge_time(edge_time), .edge_high(edge_high),
    .source_v(source_v), .source_area(source_area), .source_moment(source_moment), .source_ohm(source_ohm)
  );

  receiver receiver (
    .tick(load_tick),
    .source_v(source_v), .source_area(source_area), .source_moment(source_moment), .source_ohm(source_ohm),
    .current(), .v(leg_v), .v_area(leg_area), .v_moment(leg_moment)
  );

  // Rf returns each leg to the opposite summing node.
  integrator #(.NAME("int1"), .FEEDBACK(1), .ZERO(0)) int1 (
    .tick(int1_tick),
    .a_v(input_v), .a_area(input_area), .a_moment(input_moment), .a_source_ohm(board_ohm),
    .b_v(-leg_v), .b_area(-leg_area), .b_moment(-leg_moment),
    .y_v(int1_v), .y_area(int1_area), .y_moment(int1_moment)
  );

  integrator #(.NAME("int2"), .FEEDBACK(0), .ZERO(1)) int2 (
    .tick(int2_tick),
    .a_v(int1_v), .a_area(int1_area), .a_moment(int1_moment), .a_source_ohm(0.0),
    .b_v(0.0), .b_area(0.0), .b_moment(0.0),
    .y_v(filter_v), .y_area(), .y_moment()
  );

  pwm_core pwm_core (
    .tick(core_tick), .step(step), .tri_v(tri_v), .input_v(input_v), .filter_v(filter_v),
    .high(high), .edge_count(edge_count), .edge_time(edge_time), .edge_high(edge_high)
  );

  // INPUT
  // The noise is linear between samples a whole number of steps apart, so the trapezoid area
  // of a step is exact for it.
  function automatic real noise_sample();
    real value;
    if ($fscanf(noise_file, "%f", value) != 1)
      $fatal(1, "noise samples end early");
    return value;
  endfunction

  function automatic real noise(longint at);
    if (noise_steps == 0)
      return 0.0;
    if (at % noise_steps == 0) begin
      noise_last = noise_next;
      noise_next = noise_sample();
    end
    return noise_last + real'(at % noise_steps) / noise_steps * (noise_next - noise_last);
  endfunction

  function automatic real tone(longint at);
    return tone_v * $sin(2.0 * 3.141592653589793 * tone_hz * at * h);
  endfunction

  initial begin
    h = coefficient("step_s");
    steps = count("run.steps");
    tone_v = coefficient("input.amplitude_v");
    tone_hz = coefficient("input.frequency_hz");
    board_ohm = coefficient("board.source_ohm");
    noise_steps = count("input.noise_steps");
    if (noise_steps > 0) begin
      noise_file = $fopen(path("input.noise_file"), "r");
      if (noise_file == 0)
        $fatal(1, "can't open the noise samples");
      noise_next = noise_sample();
    end
    record_file = $fopen(path("run.record"), "w");
    if (record_file == 0)
      $fatal(1, "can't open the record");
    input_v = noise(0);

    // START STATE
    step = -1;
    #1 carrier_tick = 1'b1;
    #1 core_tick = 1'b1;
    #1 {carrier_tick, core_tick} = 2'b00;

    // STEPS
    for (step = 0; step < steps; step++) begin
      #1 {carrier_tick, bridge_tick} = 2'b11;

      #1 input_last = input_v;
      input_v = tone(step + 1) + noise(step + 1);
      input_area = 0.5 * h * (input_last + input_v);
      input_moment = h * h * (2.0 * input_last + input_v) / 6.0;
      load_tick = 1'b1;

      #1 int1_tick = 1'b1;
      #1 int2_tick = 1'b1;
      #1 core_tick = 1'b1;
      #1 {carrier_tick, bridge_tick, load_tick, int1_tick, int2_tick, core_tick} = 6'b000000;
      $fwrite(record_file, "%.12e\n", leg_area / h);
    end

    $fwrite(record_file, "end %0d\n", steps);
    $fclose(record_file);
    $finish;
  end

endmodule
