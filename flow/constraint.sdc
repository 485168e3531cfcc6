source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 20000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
# The reset is asynchronous. Its release is budgeted as an input launched by the rising edge, so the
# falling-edge registers see it half a period later. vbe_mode is a level from outside the macro,
# launched by the rising edge like rst_n and sampled by a rising-edge register. all_outputs holds vbe
# with steer, chop and hold.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4000 [get_ports {rst_n vbe_mode}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n vbe_mode}]
set_output_delay {*}$outside -max 4000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
