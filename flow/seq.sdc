# CLOCK
create_clock -name clk -period 100000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
set inputs [get_ports {pd n_rst[*] n_fast[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# 5% DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 30000 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 30000 $outputs
set_output_delay {*}$outside -min 0 $outputs
