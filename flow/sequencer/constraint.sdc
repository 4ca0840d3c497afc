current_design driver_control

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n is asserted at any time but released on clk by the chip's reset synchroniser, so its release keeps recovery and removal checks
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.2 [get_ports rst_n]

# decision moves just after latch rises and is sampled three clocks later, so the budget of a registered input is ample
set_input_delay {*}$outside -max 4.0 [get_ports decision]
set_input_delay {*}$outside -min 0.2 [get_ports decision]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# enable and trim are asynchronous and land on two-flop synchronisers, so their paths are bounded to one period and have no hold check.
# The zero input delay only starts the path, because OpenSTA leaves a path from a port without one untimed.
set_input_delay 0.0 -clock clk [get_ports {enable trim}]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {enable trim}]
set_false_path -hold -from [get_ports {enable trim}]
