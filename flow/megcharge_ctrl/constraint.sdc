# CLOCK
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ENVIRONMENT
# settle_n drives four minimum-size switch gates in the channel and the route to them, and
# servo_fast one gate in the servo and its route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports settle_n]
set_load 0.01 [get_ports servo_fast]

# PORT BUDGETS
# The integrator releases rst_n from the always-on domain's reset synchroniser on this clock, and
# settle_n and servo_fast only have to reach the channel's gates. Half a period is left outside the
# block on each side (15258.789 ns late), and the earliest change is taken at the clock edge itself
# (0 ns), so recovery and removal are timed at the port although the block resynchronises the release.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 15258.789 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max 15258.789 [get_ports {settle_n servo_fast}]
set_output_delay {*}$outside -min 0 [get_ports {settle_n servo_fast}]
