# begzone controller constraints

# Clock
# The sensor bursts CLK at 2 MHz after each FRAME strobe.
create_clock -name clk -period 500 [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sensor-side drive and pixel load
set clocked_inputs [get_ports {FRAME LEARN HOT_SPEED* COLD_SPEED* Q_MAX Q_MIN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $clocked_inputs [get_ports RESET_N]]
set_load 0.02 [all_outputs]

# Budget the ports
# FRAME, LEARN and the speed codes come from the sensor's logic on CLK, and
# Q_MAX and Q_MIN settle long before the edge that registers them. Their
# earliest arrival is taken at the clock edge itself, so hold is checked.
set_input_delay -clock clk -max 100 $clocked_inputs
set_input_delay -clock clk -min 0 $clocked_inputs
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Bound the asynchronous reset
# RESET_N asserts without CLK and is released through two registers, so its
# path keeps a delay bound and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports RESET_N] 100
set_false_path -hold -from [get_ports RESET_N]
