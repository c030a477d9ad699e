# Trim search constraints

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load like the front end's buffers
set buffer_input [get_lib_pins */sky130_fd_sc_hd__buf_2/A]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load [get_property [lindex $buffer_input 0] capacitance] [all_outputs]

# Budget the front end
# Its buffers sit beside the block and take under a nanosecond, so a fifth of the period
# on each side leaves room for their wires and for the front end's own clock skew.
set io_delay [expr {0.2 * $period}]
set inputs [get_ports {cal_en phi_rst cmp_q}]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Bound the reset tree
# rst_n is released at any time, so its removal check against clk is cut. Its recovery path
# is still held to 5 ns so that the registers leave reset close together.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
