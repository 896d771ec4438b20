// Power-up test of the test counter that counts unknown TWORD values once TEST has been low for its drain time.

`timescale 1ns / 1ps

module tcount_reset_tb;

  localparam int DRAIN = 30;                 // CLKT cycles
  localparam int LATENCY = 4;                // TEST synchroniser, reset and frame registers
  localparam real CLKT_PERIOD = 1000.0 / 32.768;
  localparam real CLKC_PERIOD = 1000.0;
  localparam real TEST_RISE = 5350.0;
  localparam real TEST_FALL = 133900.0;
  localparam real STOP = 150000.0;

  logic clkt = 1'b0, clkc = 1'b0, test = 1'b0, outp = 1'b0, outn = 1'b0;
  wire tword;

  int rising_edges = 0;
  bit checking = 1'b0;
  int unknown_outputs = 0;

  tcount counter (
    .clkt(clkt),
    .test(test),
    .clkc(clkc),
    .outp(outp),
    .outn(outn),
    .tword(tword)
  );

  // CLOCKS AND LEGS
  always #(CLKT_PERIOD / 2.0) clkt = ~clkt;
  always #(CLKC_PERIOD / 2.0) clkc = ~clkc;

  initial begin
    #(271.0);
    forever begin
      outp = 1'b1;
      #(300.0) outp = 1'b0;
      #(700.0) outn = 1'b1;
      #(600.0) outn = 1'b0;
    end
  end

  // CHECK
  // The counter has no power-on reset. Checking starts on the falling edge after rising edge
  // DRAIN + LATENCY, the first edge at which the TEST history can have cleared the frame register.
  always @(posedge clkt) begin
    rising_edges++;
    if (checking && tword !== 1'b0 && tword !== 1'b1)
      unknown_outputs++;
  end

  always @(negedge clkt) begin
    if (rising_edges == DRAIN + LATENCY)
      checking = 1'b1;
    if (checking && tword !== 1'b0 && tword !== 1'b1)
      unknown_outputs++;
  end

  // STIMULUS
  initial begin
    #(TEST_RISE) test = 1'b1;
    #(TEST_FALL - TEST_RISE) test = 1'b0;
    #(STOP - TEST_FALL);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
