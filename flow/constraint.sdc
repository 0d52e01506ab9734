# clk0 at 288 MHz
create_clock -name clk0 -period 3.472 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk0]

# EN only clears the registers and is synchronised before use
set_false_path -from [get_ports en]

set_output_delay 0.7 -clock clk0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
