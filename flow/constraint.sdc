current_design ikat_cal_ctrl

create_clock -name clk -period 20.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n decision[*]}]
set_load 0.02 [all_outputs]

# the output latches change at sae, 0.9 to 2.5 ns after the rising edge, and the controller
# samples them at the falling edge
set_input_delay -clock clk -max 4.0 [get_ports {decision[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {decision[*]}]

# release of rst_n goes through the two-stage synchroniser
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# the macro samples trim, cal and cal_done at the rising edge and needs them steady from 2 ns
# before it until its latches resolve, 2.5 ns after it at the slow corner
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min -3.0 [all_outputs]
