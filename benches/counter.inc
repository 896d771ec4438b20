* TEST COUNTER
* CLKT reaches nothing but the counter's synchronisers, so it is an event-driven digital clock
* (32.768 MHz) straight into d_cosim. An analog pulse with 1 ns edges would add four breakpoints
* every 30.5 ns, about 24 timepoints a cycle, more than the whole circuit costs.
vclkt_rate clkt_rate 0 1
aclkt clkt_rate d_clkt clkt_source
.model clkt_source d_osc(cntl_array=[0 1] freq_array=[32.768e6 32.768e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* TEST rises between release and the next carrier edge, so the first window opens on the first
* carrier edge after release.
vtest test_src 0 pwl(0 0 9u 0 9.001u {vdd})
rtest test_src test 50
cpin_test test 0 1p

* One threshold at mid-supply, because Icarus counts 0 to x and x to 1 as two edges.
abridge_in [test clkc outp outn] [d_test d_clkc d_outp d_outn] counter_in
.model counter_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acounter [d_clkt d_test d_clkc d_outp d_outn] [d_tword] counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tcount.vvp"]
abridge_out [d_tword] [tword_drive] counter_out
.model counter_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
rtword tword_drive tword 50
ctword tword 0 1p
