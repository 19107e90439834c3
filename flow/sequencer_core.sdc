set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# controller launches on the rising edge of clk
set inputs [list [get_ports armed] [get_ports en] [get_ports code*]]
set_input_delay -clock clk -max 200.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 200.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# the wake flop of the always-powered part releases the reset on the falling edge
set_input_delay -clock clk -clock_fall -max 200.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports rst_n]
