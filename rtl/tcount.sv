// Test counter that measures each bridge leg's high time over 64 carrier periods and shifts it out on TWORD.

`timescale 1ns / 1ps

module tcount #(
  parameter int WINDOW = 64,         // carrier periods a window
  parameter int COUNT_BITS = 12,
  parameter int DRAIN = 30           // CLKT cycles that TEST must stay low before reset, longer than a frame
) (
  input  logic clkt,
  input  logic test,
  input  logic clkc,
  input  logic outp,
  input  logic outn,
  output logic tword
);

  localparam int FRAME_BITS = 2 * COUNT_BITS + 3;
  localparam int PERIOD_BITS = $clog2(WINDOW + 1);

  // SYNCHRONISERS
  logic [1:0] test_sync, outp_sync, outn_sync;
  logic [2:0] clkc_sync;

  always_ff @(posedge clkt) begin
    test_sync <= {test_sync[0], test};
    outp_sync <= {outp_sync[0], outp};
    outn_sync <= {outn_sync[0], outn};
    clkc_sync <= {clkc_sync[1:0], clkc};
  end

  wire test_on = test_sync[1];
  wire clkc_rise = clkc_sync[1] & ~clkc_sync[2];

  // RESET
  // TEST low must pass a DRAIN-long history before it resets the counter, so a frame in
  // progress always finishes. The history shifts in known values, so it also clears
  // the unknown power-up state of every register below.
  logic [DRAIN-1:0] low_history;
  logic reset;

  always_ff @(posedge clkt) begin
    low_history <= {low_history[DRAIN-2:0], ~test_on};
    reset <= &low_history;
  end

  // WINDOW
  logic active;
  logic [PERIOD_BITS-1:0] periods;
  logic [COUNT_BITS-1:0] count_p, count_n;

  wire [PERIOD_BITS-1:0] periods_next = periods + 1'b1;
  wire window_end = active && clkc_rise && periods_next == PERIOD_BITS'(WINDOW);

  always_ff @(posedge clkt) begin
    if (reset) begin
      active <= 1'b0;
      periods <= '0;
      count_p <= '0;
      count_n <= '0;
    end else if (window_end || (!active && test_on && clkc_rise)) begin
      active <= test_on;
      periods <= '0;
      count_p <= COUNT_BITS'(outp_sync[1]);
      count_n <= COUNT_BITS'(outn_sync[1]);
    end else if (active) begin
      if (clkc_rise)
        periods <= periods_next;
      count_p <= count_p + COUNT_BITS'(outp_sync[1]);
      count_n <= count_n + COUNT_BITS'(outn_sync[1]);
    end
  end

  // FRAME
  logic [FRAME_BITS-1:0] frame;
  logic [4:0] remaining;

  always_ff @(posedge clkt) begin
    if (reset) begin
      frame <= '0;
      remaining <= '0;
    end else if (window_end && test_on) begin
      frame <= {1'b1, count_p, count_n, ^{count_p, count_n}, 1'b1};
      remaining <= 5'(FRAME_BITS);
    end else if (remaining != 0) begin
      frame <= {frame[FRAME_BITS-2:0], 1'b0};
      remaining <= remaining - 5'd1;
    end
  end

  assign tword = remaining != 0 ? frame[FRAME_BITS-1] : 1'b0;

endmodule
