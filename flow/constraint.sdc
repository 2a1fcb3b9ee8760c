current_design kw_corr

set period 500.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# din and rst_n are asynchronous and land on two-flop synchronisers, so the
# delay below only bounds their wires
set inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [get_ports wake]
set_output_delay -min 0.0 -clock clk [get_ports wake]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [get_ports wake]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
