current_design kautrim_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# tester pins and the comparator latch, a fifth of the period either side
set_input_delay 200 -clock clk [all_inputs -no_clocks]
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
