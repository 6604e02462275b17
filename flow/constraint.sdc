current_design gouri_logic

create_clock -name clk -period 500 [get_ports CLK]

# Port budgets
# D and RST_N are launched on the same edge by the modulator's logic, settle within
# 300 ns and hold for at least 2 ns, a flip-flop's clock-to-q. T and S must reach the
# switch drivers within 10 ns of the edge, so that the cells start settling together.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 300 $inputs
set_input_delay -clock clk -min 2 $inputs
set_output_delay -clock clk -max 490 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# a driver's gate and the wire into the array
set_load 0.02 [all_outputs]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
