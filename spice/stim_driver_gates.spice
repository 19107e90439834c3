.include stim_analog.spice
.include sequencer_gates.spice

.subckt stim_driver_gates vddh vddl vss iref clk pd en code5 code4 code3 code2 code1 code0 busy we ce

* supply meters, for the power-down breakdown
vpin_meter vddl vddl_pin 0
vanalog_meter vddl vddl_analog 0

* PD pin buffer, the only one on VDDL
* the clock pin drives the sequencer's clock gate itself, and EN and CODE are buffered on the switched rail
xbpd pd_i pd vddl_pin vss sg13g2_buf_1

* sequencer, straight from the clamp's reset and into the level shifters
xseq clk rst_b pd_i en code5 code4 code3 code2 code1 code0 sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift busy vddl vss
+ sequencer_gates

* analog site, KEEP returned to VDDL
xa vddh vddl_analog vss iref iref cg cg vddl_analog we ce pd_i sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift rst_b
+ stim_analog

* estimated wire loads
cw_pd pd_i vss 30f
cw_clk clk vss 10f
cw_rst rst_b vss 5f
cw_sw0 sw0 vss 5f
cw_sw1 sw1 vss 5f
cw_sw2 sw2 vss 5f
cw_sw3 sw3 vss 5f
cw_sw4 sw4 vss 5f
cw_sw5 sw5 vss 5f
cw_park park vss 5f
cw_stim stim vss 5f
cw_rev rev vss 5f
cw_lift lift vss 5f
.ends stim_driver_gates
