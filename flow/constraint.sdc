current_design galtone_ctrl

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]                ;# code pins of the analog and their wire

# PORTS
# The bus registers outside the block run on clk. rst_n is asserted at any time and released by
# the chip's reset synchroniser on clk, so its release is timed as recovery and removal.
# tune_out, galtone_tune's comparator, is asynchronous to clk and enters through two flops; it takes
# the same budget, which keeps its wire to the first flop short.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
