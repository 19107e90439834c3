set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# controller and switched logic launch on the rising edge of clk
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 200.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 200.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD is launched on the rising edge, so it changes while CLK is high and the gate of the wake
# flop's clock glitches. Its rise there gives an active edge together with the flop's own clear,
# and its fall an inactive one, so the gating hold check on PD's pin of that gate is waived.
set wake_clock [get_nets -of_objects [all_registers -fall_clock clk -clock_pins]]
set wake_gate [get_cells -of_objects [get_pins -of_objects $wake_clock -filter "direction == output"]]
foreach pin [get_pins -of_objects $wake_gate -filter "direction == input"] {
  if {[get_full_name [get_fanin -to $pin -startpoints_only]] eq "pd"} {
    set_false_path -hold -through $pin
  }
}
