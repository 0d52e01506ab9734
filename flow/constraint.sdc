# clk0 at 288 MHz
create_clock -name clk0 -period 3.472 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk0]

# EN only clears the registers and is synchronised before use
set_false_path -from [get_ports en]

# retimed bits, which move while clk90 is high
# They change a quarter period after clk0 rises at the earliest, and a late comparator decision
# can still move them until the comparators reset half a period after clk0 rises.
set_input_delay -clock clk0 -min 0.868 [get_ports therm*]
set_input_delay -clock clk0 -max 1.9 [get_ports therm*]

# outputs, CLKOUT being clk0 itself
set_output_delay 0.7 -clock clk0 [get_ports {rst valid dout*}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
