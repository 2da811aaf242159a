# boaflash_logic at 1 MHz beside the comparator core
current_design boaflash_logic

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sleep}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports cmp*]
set_load 0.05 [get_ports {trim* cal}]
set_load 0.02 [get_ports {code* cal_done ready}]

# The comparators decide on the falling edge of clk and their SR latches hold cmp until the
# next falling edge. We allow 100 ns for a decision near the threshold to resolve.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp*]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp*]

# A new trim and cal must reach the core within 50 ns of the rising edge, which leaves the
# trim DAC 450 ns to settle before the next decision on the falling edge.
set_output_delay -clock clk -clock_fall -max 450.0 [get_ports {trim* cal}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {trim* cal}]

# code, ready and cal_done are read on the next rising edge; half the period is left to the reader.
set_output_delay -clock clk -max 500.0 [get_ports {code* cal_done ready}]
set_output_delay -clock clk -min 0.0 [get_ports {code* cal_done ready}]

# rst_n is asynchronous. It clears the reset synchroniser, whose release is timed from clk, and
# the wake count and the sleep synchroniser, whose first edge after release loads the cleared
# value again, or in sleep the wake count that the next edges load too. The bound below replaces
# the recovery check, and the synchronisers make the removal check moot. The input delay is
# there so that check_setup finds every input constrained.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# sleep is asynchronous in the same way: it sets the sleep synchroniser and clears code and ready
# at once, and its fall is resynchronised. Code and ready already hold 0 when it falls, so their
# removal check is moot too.
set_input_delay -clock clk 0.0 [get_ports sleep]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports sleep]
set_false_path -hold -from [get_ports sleep]
