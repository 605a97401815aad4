current_design osc_check

# 16 MHz
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# register interface, a fifth of the period outside on either side
set inputs [get_ports {rst_n start lo_bound[*] hi_bound[*]}]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# osc comes from the comparator, unrelated to clk, into the two-stage synchroniser; only its wire
# to the first stage is bounded, and it has no hold check
set_input_delay 0 -clock clk [get_ports osc]
set_max_delay -ignore_clock_latency 10 -from [get_ports osc]
set_false_path -hold -from [get_ports osc]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
