// Summing network and continuous-time comparator, whose delay is looked up against slope and common mode.

module pwm_core (
  input  logic   tick,
  input  longint step,                 // step that ends now, -1 for the start state
  input  real    tri_v,                // tri - tref at the step end
  input  real    input_v,              // INP - INN
  input  real    filter_v,             // lfp - lfn
  output logic   high,                 // comparator output
  output int     edge_count,           // comparator edges so far
  output real    edge_time,            // when the latest edge reaches the comparator output
  output logic   edge_high             // and where it goes
);
  import model_pkg::*;

  localparam int SIZE = 8;             // largest delay table on each axis

  real h, w_carrier, w_input, w_filter, offset_v;
  int slopes, modes;
  real slope_axis [0:SIZE-1];          // V/ns of cp - cn at the crossing
  real mode_axis [0:SIZE-1];           // V of common-mode offset
  real rise_ns [0:SIZE-1][0:SIZE-1];
  real fall_ns [0:SIZE-1][0:SIZE-1];

  initial begin
    int file, read;
    real rise, fall;
    h = coefficient("step_s");
    w_carrier = coefficient("sum.w_carrier");
    w_input = coefficient("sum.w_input");
    w_filter = coefficient("sum.w_filter");
    offset_v = coefficient("comparator.offset_v");

    // DELAY TABLE
    file = $fopen(path("comparator.delay_file"), "r");
    if (file == 0)
      $fatal(1, "can't open the delay table");
    read = $fscanf(file, "%d %d", slopes, modes);
    if (read != 2 || slopes < 1 || modes < 1 || slopes > SIZE || modes > SIZE)
      $fatal(1, "delay table size is garbled");
    for (int i = 0; i < slopes; i++)
      if ($fscanf(file, "%f", slope_axis[i]) != 1)
        $fatal(1, "delay table slope axis is garbled");
    for (int j = 0; j < modes; j++)
      if ($fscanf(file, "%f", mode_axis[j]) != 1)
        $fatal(1, "delay table mode axis is garbled");
    for (int i = 0; i < slopes; i++)
      for (int j = 0; j < modes; j++) begin
        if ($fscanf(file, "%f %f", rise, fall) != 2)
          $fatal(1, "delay table entry is garbled");
        rise_ns[i][j] = rise;
        fall_ns[i][j] = fall;
      end
    $fclose(file);

    edge_count = 0;
    edge_time = 0.0;
    edge_high = 1'b0;
    high = 1'b0;
  end

  // Bilinear, and held at the edges of the table.
  function automatic real delay_ns(logic rising, real slope, real mode);
    int i, j, i_next, j_next;
    real u, v, low, top;
    i = 0;
    while (i < slopes - 2 && slope > slope_axis[i + 1])
      i++;
    j = 0;
    while (j < modes - 2 && mode > mode_axis[j + 1])
      j++;
    i_next = slopes > 1 ? i + 1 : i;
    j_next = modes > 1 ? j + 1 : j;
    u = slopes > 1 ? (slope - slope_axis[i]) / (slope_axis[i_next] - slope_axis[i]) : 0.0;
    v = modes > 1 ? (mode - mode_axis[j]) / (mode_axis[j_next] - mode_axis[j]) : 0.0;
    u = u < 0.0 ? 0.0 : (u > 1.0 ? 1.0 : u);
    v = v < 0.0 ? 0.0 : (v > 1.0 ? 1.0 : v);
    if (rising) begin
      low = rise_ns[i][j] + v * (rise_ns[i][j_next] - rise_ns[i][j]);
      top = rise_ns[i_next][j] + v * (rise_ns[i_next][j_next] - rise_ns[i_next][j]);
    end else begin
      low = fall_ns[i][j] + v * (fall_ns[i][j_next] - fall_ns[i][j]);
      top = fall_ns[i_next][j] + v * (fall_ns[i_next][j_next] - fall_ns[i_next][j]);
    end
    return low + u * (top - low);
  endfunction

  real difference, difference_last, tri_last, share, slope, mode;
  logic started = 1'b0;

  always @(posedge tick) begin
    // SUMMING NETWORK
    difference = w_carrier * tri_v + w_input * input_v + w_filter * filter_v - offset_v;

    // COMPARATOR
    // The common mode moves with the carrier alone, because cp equals cn at a crossing and only
    // the carrier units differ between the two sides.
    if (!started) begin
      high = difference > 0.0;
      started = 1'b1;
    end else if ((difference > 0.0) != high) begin
      share = difference_last / (difference_last - difference);
      slope = (difference > difference_last ? difference - difference_last : difference_last - difference) / h;
      mode = 0.5 * w_carrier * (tri_last + share * (tri_v - tri_last));
      high = difference > 0.0;
      edge_time = (step + share) * h + 1e-9 * delay_ns(high, 1e-9 * slope, mode);
      edge_high = high;
      edge_count++;
    end
    difference_last = difference;
    tri_last = tri_v;
  end

endmodule
