current_design tcount

# CLOCK
create_clock -name CLKT -period 30.518 [get_ports clkt]
set_clock_uncertainty -setup 0.2 [get_clocks CLKT]
set_clock_uncertainty -hold 0.05 [get_clocks CLKT]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.04 [get_ports tword]    ;# core side of an output pad

# ASYNCHRONOUS INPUTS
# TEST, CLKC, OUTP and OUTN can change at any phase of CLKT, and each meets a synchroniser first.
# The late delay of 80 % of the period only keeps each pin's wire to its first stage within about
# 6 ns. The early delay of zero makes the flow pad each input for hold, which does no harm.
set async_inputs [get_ports {test clkc outp outn}]
set_input_delay -clock CLKT -max 24.4 $async_inputs
set_input_delay -clock CLKT -min 0 $async_inputs

# TWORD
# The tester is taken to sample TWORD on the next rising CLKT edge. An output pad takes up to about
# 5 ns into 15 pF at the slow corner, and the rest of the 10 ns is left for the board and the
# tester's setup.
set_output_delay -clock CLKT -max 10 [get_ports tword]
set_output_delay -clock CLKT -min 0 [get_ports tword]
