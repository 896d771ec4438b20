// Wrapper that gives the test counter one input vector and one output vector for ngspice's d_cosim.

`timescale 1ns / 1ps

module tcount_cosim (
  input  logic [4:0] din,            // clkt test clkc outp outn
  output logic [0:0] dout            // tword
);

  tcount counter (
    .clkt(din[4]),
    .test(din[3]),
    .clkc(din[2]),
    .outp(din[1]),
    .outn(din[0]),
    .tword(dout[0])
  );

endmodule
