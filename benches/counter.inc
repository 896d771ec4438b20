* TEST COUNTER
* CLKT starts at the end of settling. TEST follows 1.2 us (39 cycles) later, so the counter has
* been held in reset with its clock running before the first window opens.
vclkt clkt_src 0 pulse(0 {vdd} 21u 1n 1n 14.259n 30.518n)
rclkt clkt_src clkt 50
vtest test_src 0 pwl(0 0 22.2u 0 22.201u {vdd})
rtest test_src test 50
cpin_clkt clkt 0 1p
cpin_test test 0 1p

* One threshold at mid-supply, because Icarus counts 0 to x and x to 1 as two edges.
abridge_in [clkt test clkc outp outn] [d_clkt d_test d_clkc d_outp d_outn] counter_in
.model counter_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acounter [d_clkt d_test d_clkc d_outp d_outn] [d_tword] counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tcount.vvp"]
abridge_out [d_tword] [tword_drive] counter_out
.model counter_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
rtword tword_drive tword 50
ctword tword 0 1p
