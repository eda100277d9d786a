source /opt/signoff/sdc.tcl

set inputs  [get_ports {pd pg_raw trim_in[*]}]
set outputs [get_ports {bias_en ss_release pg trim[*]}]

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# DRIVERS AND LOADS
# CLK, PD and TRIM_IN come from the chip's VDD logic, PG_RAW from the power-good comparator, taken
# as a buffer of drive 4. BIAS_EN and SS_RELEASE switch gates in the bias and soft-start blocks, TRIM
# the switch tree on the feedback divider, and PG leaves the macro for the chip's logic.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd pg_raw trim_in[*]}]
set_load 0.010 [get_ports {bias_en ss_release trim[*]}]
set_load 0.020 [get_ports pg]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs

# ASYNCHRONOUS INPUTS
# PD is the asynchronous reset and clock gate enable, PG_RAW comes from a comparator and TRIM_IN
# from fuses or registers of another clock, and all are synchronised inside. Each keeps a 10 ns
# bound to its first register or gate and no hold check.
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
