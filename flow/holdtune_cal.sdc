current_design holdtune_cal

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# the comparator fires at the falling edge and decides within 3.9 ns at ss_hot for 1 mV,
# and its qualifier must settle before that falling edge
set_input_delay 3.9 -clock clk -clock_fall [get_ports win]
set_output_delay [expr {0.5 * $clk_period}] -clock clk [get_ports cmp_en]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
