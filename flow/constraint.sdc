# Trim decoder: static pins, timed against a 20 ns virtual clock
current_design trim_dec

set period 20.0
set io_fraction 0.2

create_clock -name trim_clock -period $period

# pins from the SoC's trim register, outputs into the 32 tap switches of trim_mux
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

set_input_delay [expr {$period * $io_fraction}] -clock trim_clock [all_inputs]
set_output_delay [expr {$period * $io_fraction}] -clock trim_clock [all_outputs]

# 5 % on every cell and net, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
