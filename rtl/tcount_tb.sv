// Self-checking testbench of the test counter against its own count of the legs sampled on CLKT.

`timescale 1ns / 1fs

module tcount_tb;

  localparam int WINDOW = 64;                // carrier periods a window
  localparam int COUNT_BITS = 12;
  localparam int FRAME_BITS = 2 * COUNT_BITS + 3;
  localparam int DRAIN = 30;                 // CLKT cycles
  localparam int TOLERANCE = 1;              // counts, for a leg or CLKC edge that lands on a CLKT edge
  localparam int RUN_WINDOWS = 8;
  localparam int FRAMES = RUN_WINDOWS + FRAME_BITS;
  localparam int FRAME_WAIT = (WINDOW + 4) * 33;  // CLKT cycles
  localparam int LOW_CYCLES = 2300;          // TEST low after the drain, longer than a window
  localparam int SHOWN_FAILURES = 20;

  localparam real CLKT_PERIOD = 1000.0 / 32.768;
  localparam real CLKC_PERIOD = 1000.0;
  localparam real CLKC_PHASE = 211.3;
  localparam real OUTP_PERIOD = 1000.0;
  localparam real OUTP_PHASE = 618.1;
  localparam real OUTN_PERIOD = 1003.7;
  localparam real OUTN_PHASE = 123.4;
  localparam real NUDGE = 1.0;
  localparam real TIME_LIMIT = 6.0e6;

  logic clkt = 1'b0, clkc = 1'b0, test = 1'b0, outp = 1'b0, outn = 1'b0;
  wire tword;

  int failures = 0;

  tcount counter (
    .clkt(clkt),
    .test(test),
    .clkc(clkc),
    .outp(outp),
    .outn(outn),
    .tword(tword)
  );

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  // CLOCKS
  always #(CLKT_PERIOD / 2.0) clkt = ~clkt;

  initial begin
    #(CLKC_PHASE);
    forever begin
      clkc = 1'b1;
      #(CLKC_PERIOD / 2.0) clkc = 1'b0;
      #(CLKC_PERIOD / 2.0);
    end
  end

  // LEGS
  real duty_p = 0.0, duty_n = 0.0;           // fraction of a leg period spent high
  real high_p, high_n;

  initial begin
    #(OUTP_PHASE);
    forever begin
      high_p = duty_p * OUTP_PERIOD;
      outp = high_p > 0.0;
      #(high_p) outp = high_p >= OUTP_PERIOD;
      #(OUTP_PERIOD - high_p);
    end
  end

  initial begin
    #(OUTN_PHASE);
    forever begin
      high_n = duty_n * OUTN_PERIOD;
      outn = high_n > 0.0;
      #(high_n) outn = high_n >= OUTN_PERIOD;
      #(OUTN_PERIOD - high_n);
    end
  end

  // MODEL
  // The bench samples the raw legs on every CLKT rising edge and counts those samples between
  // the CLKC rising edges that open and close each window. A window opens on the first CLKC edge
  // with TEST high, and its frame must start 2 to 4 CLKT cycles after it closes, so a window that
  // opens or closes one CLKC edge off is caught by the start time of its frame.
  int samples_p = 0, samples_n = 0;          // since time zero
  int start_p, start_n;
  int periods;
  bit window_open = 1'b0;
  int closed = 0;
  int expected_p [FRAMES], expected_n [FRAMES];
  real closed_at [FRAMES];
  event opened;

  always @(posedge clkt) begin
    samples_p += outp;
    samples_n += outn;
  end

  always @(posedge clkc) begin
    if (window_open)
      periods++;
    if (window_open && periods == WINDOW) begin
      if (closed == FRAMES)
        $fatal(1, "tcount_tb: more windows than the stimulus plans");
      expected_p[closed] = samples_p - start_p;
      expected_n[closed] = samples_n - start_n;
      closed_at[closed] = $realtime;
      closed++;
      window_open = 1'b0;
    end
    if (!window_open && test) begin
      window_open = 1'b1;
      periods = 0;
      start_p = samples_p;
      start_n = samples_n;
      -> opened;
    end
  end

  always @(negedge test) window_open = 1'b0;

  // DECODER
  bit decoding = 1'b0;
  int bit_count = 0;                         // bits of the frame in progress
  logic [FRAME_BITS-1:0] word;
  int started = 0, frames = 0;
  int waiting = 0;                           // next closed window without a frame
  int owner;                                 // window of the frame in progress, -1 for none
  real latency;
  int count_p, count_n;

  always @(negedge clkt) if (decoding) begin
    if (tword !== 1'b0 && tword !== 1'b1) begin
      fail("TWORD is unknown");
    end else if (bit_count > 0 || tword) begin
      word = {word[FRAME_BITS-2:0], tword};
      bit_count++;

      if (bit_count == 1) begin
        started++;
        owner = -1;
        if (waiting < closed) begin
          owner = waiting;
          waiting++;
          latency = ($realtime - closed_at[owner]) / CLKT_PERIOD;
          if (latency <= 2.0 || latency > 4.0)
            fail($sformatf("frame %0d starts %.1f CLKT cycles after window %0d closed", started, latency, owner));
        end else begin
          fail($sformatf("frame %0d starts with no window closed", started));
        end
      end

      if (bit_count == FRAME_BITS) begin
        bit_count = 0;
        frames++;
        count_p = word[FRAME_BITS-2 -: COUNT_BITS];
        count_n = word[COUNT_BITS+1 -: COUNT_BITS];
        if (word[0] !== 1'b1)
          fail($sformatf("frame %0d has no stop bit", frames));
        if (word[1] !== ^word[FRAME_BITS-2:2])
          fail($sformatf("frame %0d fails its parity", frames));
        if (owner >= 0) begin
          $display("frame %0d: OUTP %0d (model %0d), OUTN %0d (model %0d)",
                   frames, count_p, expected_p[owner], count_n, expected_n[owner]);
          if (count_p - expected_p[owner] > TOLERANCE || expected_p[owner] - count_p > TOLERANCE)
            fail($sformatf("frame %0d OUTP count %0d, model %0d", frames, count_p, expected_p[owner]));
          if (count_n - expected_n[owner] > TOLERANCE || expected_n[owner] - count_n > TOLERANCE)
            fail($sformatf("frame %0d OUTN count %0d, model %0d", frames, count_n, expected_n[owner]));
        end
      end
    end
  end

  // STIMULUS
  // TEST rises between CLKC edges, at least 150 ns from either, so the window it opens is never
  // in doubt by a CLKT cycle.
  task automatic raise_test(input real offset);
    repeat (2) @(posedge clkc);
    #(offset) test = 1'b1;
  endtask

  // The bench acts just after the decoder's sample on each falling CLKT edge, so TEST falls
  // inside the bit that the decoder has just read.
  task automatic drop_test(input int frame, input int position);
    int cycles = 0;
    int high = 0;

    while (started < frame && cycles < FRAME_WAIT) begin
      @(negedge clkt) #(NUDGE);
      cycles++;
    end
    if (started < frame)
      fail($sformatf("frame %0d never started", frame));

    repeat (position) @(negedge clkt) #(NUDGE);
    test = 1'b0;

    for (int cycle = 1; cycle <= DRAIN + LOW_CYCLES; cycle++) begin
      @(negedge clkt) #(NUDGE);
      if (cycle > DRAIN && tword !== 1'b0)
        high++;
    end
    if (frames != frame)
      fail($sformatf("frame %0d did not finish after TEST fell at bit %0d", frame, position));
    if (high > 0)
      fail($sformatf("TWORD high or unknown for %0d cycles after the drain (bit %0d)", high, position));
    if (started != frame)
      fail($sformatf("a further frame started after TEST fell at bit %0d", position));
  endtask

  initial begin
    // reset settles with TEST low
    #(2.0 * CLKC_PERIOD) decoding = 1'b1;

    // consecutive windows
    duty_p = 0.5;
    duty_n = 0.5;
    raise_test(370.0);
    for (int index = 0; index < RUN_WINDOWS; index++) begin
      @(opened);
      case (index)
        1, 2: begin duty_p = 0.0; duty_n = 1.0; end
        3, 4: begin duty_p = 1.0; duty_n = 0.0; end
        5: begin duty_p = 0.25; duty_n = 0.75; end
        6: begin duty_p = 0.9; duty_n = 0.15; end
        7: begin duty_p = 0.6; duty_n = 0.35; end
        default: ;
      endcase
    end
    drop_test(RUN_WINDOWS, 13);

    // one window for each bit position at which TEST falls
    for (int position = 0; position < FRAME_BITS; position++) begin
      duty_p = position / (FRAME_BITS - 1.0);
      duty_n = 0.85 - 0.6 * duty_p;
      raise_test(150.0 + 25.0 * position);
      drop_test(RUN_WINDOWS + position + 1, position);
    end

    if (closed != FRAMES)
      fail($sformatf("%0d windows closed, %0d planned", closed, FRAMES));
    if (frames != FRAMES)
      fail($sformatf("%0d frames, %0d expected", frames, FRAMES));
    if (waiting != closed)
      fail($sformatf("%0d closed windows have no frame", closed - waiting));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "tcount_tb: time limit reached");
  end

endmodule
