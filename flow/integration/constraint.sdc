source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd}]
set_load 0.020 [get_ports pg]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0 [get_ports pd]
set_output_delay {*}$outside -max 20 [get_ports pg]
set_output_delay {*}$outside -min 0 [get_ports pg]

# ASYNCHRONOUS INPUTS
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# MACRO
# The macro's Liberty has no arcs, so PG_RAW, BIAS_EN and SS_RELEASE are timed by the sequencer's
# own run, and VREF, IBIAS and VSENSE are analog.
set_false_path -from [get_ports {vref ibias vsense}]
