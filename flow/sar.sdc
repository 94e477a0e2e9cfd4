current_design sar

set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS
# The comparator's latch settles after the falling edge, so DEC is timed from it.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk [get_ports {en recal core_ok track upd}]
set_input_delay $io_delay -clock clk -clock_fall [get_ports dec]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay $io_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
