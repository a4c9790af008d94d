# Wake-up sequencer constraints

current_design wake_seq

# Clocks
# WCLK reaches 8.5 MHz at its fastest corner, so 115 ns keeps some room below 117.6 ns.
create_clock -name WCLK -period 115 [get_ports WCLK]

# SCLK is high for 2 us every 100 us and opens the arming latch while low.
create_clock -name SCLK -period 100000 -waveform {0 2000} [get_ports SCLK]

# Uncertainty
# The setup figure covers the cycle jitter of the relaxation oscillator.
set_clock_uncertainty -setup 2.0 [get_clocks WCLK]
set_clock_uncertainty -hold 0.1 [get_clocks WCLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# WCLK comes from the oscillator's output inverter, which is about as strong as inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports WCLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {PD SCLK}]

# EN_BIAS also carries the start-up capacitor of beta_ref, about 0.2 pF.
set_load 0.25 [get_ports EN_BIAS]
set_load 0.05 [get_ports {OSC_EN EN_OTA SMP EN_OUT}]

# Power-down
# PD is the asynchronous reset of the synchroniser. Its input delay lets
# recovery and removal be timed against WCLK.
set_input_delay -clock WCLK -max 23 [get_ports PD]
set_input_delay -clock WCLK -min 0 [get_ports PD]

# Enables
set_output_delay -clock WCLK -max 23 [all_outputs]
set_output_delay -clock WCLK -min 0 [all_outputs]

# Crossings between WCLK and SCLK
# The clocks are unrelated, so each crossing (the run decode into the latch
# reset, SCLK and the latch into SMP) is bounded to 50 ns instead of timed
# edge to edge. The zero minimum keeps the hold side constrained.
set_max_delay 50 -ignore_clock_latency -from [get_clocks WCLK] -to [get_clocks SCLK]
set_max_delay 50 -ignore_clock_latency -from [get_clocks SCLK] -to [get_clocks WCLK]
set_min_delay 0 -ignore_clock_latency -from [get_clocks WCLK] -to [get_clocks SCLK]
set_min_delay 0 -ignore_clock_latency -from [get_clocks SCLK] -to [get_clocks WCLK]
