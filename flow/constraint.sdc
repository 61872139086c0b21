# 50 MHz calibration clock
current_design cal_sar

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {cal_en cmp[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
