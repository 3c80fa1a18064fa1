current_design burst

set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.06 [get_ports inj]     ;# four buf_16 inputs of the row driver
set_load 0.01 [get_ports busy]

# TEST_EN comes from the tester unsynchronised and enters the two-flop
# synchroniser, so it keeps only a bound of one period and no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]
