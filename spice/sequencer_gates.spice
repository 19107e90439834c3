.include ../build/gates/sequencer_hold.spice
.include ../build/gates/sequencer_core.spice
.include vddl_header.spice

.subckt sequencer_gates clk rst_n pd en code5 code4 code3 code2 code1 code0 sw0 sw1 sw2 sw3 sw4 sw5 park stim rev
+ lift busy vddl vss

* always on VDDL
xhold clk rst_n pd armed core_rst_n sleep sw_b5 sw_b4 sw_b3 sw_b2 sw_b1 sw_b0 park_b stim_b rev_b lift_b busy_b
+ sw5 sw4 sw3 sw2 sw1 sw0 park stim rev lift busy vddl vss sequencer_hold

* switched rail
xheader vddl vddl_sw sleep vss vddl_header
xcore clk core_rst_n armed en code5 code4 code3 code2 code1 code0 sw_b5 sw_b4 sw_b3 sw_b2 sw_b1 sw_b0 park_b
+ stim_b rev_b lift_b busy_b vddl_sw vss sequencer_core

* estimated wire loads
cw_sleep sleep vss 20f
cw_armed armed vss 5f
cw_core_rst core_rst_n vss 5f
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
