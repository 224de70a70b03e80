current_design lock_det

# CLOCKS
# The VCO reaches about 25 MHz at the top of its tuning range (vtune 1.3 V, ff_cold), so its clock
# is timed at 50 MHz.
create_clock -name refclk -period 100 [get_ports refclk]
create_clock -name vcoclk -period 20 [get_ports vcoclk]
set_clock_uncertainty 0.2 [all_clocks]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# Every bit of the Gray count must reach its synchroniser within one constrained VCO period, so that
# the reference domain never samples two steps at once. The heartbeat and the timeout's clear of the
# window logic take the same bound. Hold does not apply between the two unrelated clocks.
set_max_delay -ignore_clock_latency 20 -from [get_clocks vcoclk] -to [get_cells gray_meta*]
set_max_delay -ignore_clock_latency 20 -from [get_clocks vcoclk] -to [get_cells lock_arm*]
set_max_delay -ignore_clock_latency 20 -from [get_clocks refclk] -to [get_cells {beat_seen[0]*}]
set_false_path -hold -from [get_clocks vcoclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks vcoclk]

# ASYNCHRONOUS PORTS
# en clears both domains at once and leaves through their synchronisers, and locked goes to logic
# that samples it on its own clock, so both only get a bound on their delay.
set_max_delay 10 -from [get_ports en]
set_max_delay 10 -to [get_ports locked]
