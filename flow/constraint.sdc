current_design asaki_ctrl

set period 5.0
set io_delay 1.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation on cells and wires, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RST_N is asynchronous and its release passes a two-stage synchroniser, so it keeps a setup bound but has no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
