.include ../build/gates/sequencer_hold.spice
.include ../build/gates/sequencer_core.spice
.include vddl_header.spice

.subckt sequencer_gates clk rst_n pd en code5 code4 code3 code2 code1 code0 sw0 sw1 sw2 sw3 sw4 sw5 park stim rev
+ lift busy vddl vss

* supply meters, for the power-down breakdown
vhold_meter vddl vddl_hold 0
vheader_meter vddl vddl_header 0

* always on VDDL
* the isolation gates drive the level shifters' inputs and BUSY themselves, because a buffer after them
* would stay powered in power-down. a shifter's input takes about 22 fF at tt, which a nor2_1 drives in
* well under the shifter's own delay.
xhold clk rst_n pd armed core_rst_n core_clk sw_b5 sw_b4 sw_b3 sw_b2 sw_b1 sw_b0 park_b stim_b rev_b lift_b busy_b
+ sw5 sw4 sw3 sw2 sw1 sw0 park stim rev lift busy vddl_hold vss sequencer_hold

* switched rail, off while PD is high
xheader vddl_header vddl_sw pd vss vddl_header

* input buffers on the switched rail
* a pin held high reaches only the gates of an unpowered buffer, so it draws nothing in power-down
xben en_i en vddl_sw vss sg13g2_buf_1
xbc5 code5_i code5 vddl_sw vss sg13g2_buf_1
xbc4 code4_i code4 vddl_sw vss sg13g2_buf_1
xbc3 code3_i code3 vddl_sw vss sg13g2_buf_1
xbc2 code2_i code2 vddl_sw vss sg13g2_buf_1
xbc1 code1_i code1 vddl_sw vss sg13g2_buf_1
xbc0 code0_i code0 vddl_sw vss sg13g2_buf_1

xcore core_clk core_rst_n armed en_i code5_i code4_i code3_i code2_i code1_i code0_i sw_b5 sw_b4 sw_b3 sw_b2 sw_b1
+ sw_b0 park_b stim_b rev_b lift_b busy_b vddl_sw vss sequencer_core

* estimated wire loads
cw_sleep pd vss 20f
cw_armed armed vss 5f
cw_core_rst core_rst_n vss 5f
cw_core_clk core_clk vss 20f
cw_sw_b0 sw_b0 vss 3f
cw_sw_b1 sw_b1 vss 3f
cw_sw_b2 sw_b2 vss 3f
cw_sw_b3 sw_b3 vss 3f
cw_sw_b4 sw_b4 vss 3f
cw_sw_b5 sw_b5 vss 3f
cw_park_b park_b vss 3f
cw_stim_b stim_b vss 3f
cw_rev_b rev_b vss 3f
cw_lift_b lift_b vss 3f
cw_busy_b busy_b vss 3f
.ends sequencer_gates
