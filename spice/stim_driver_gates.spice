.include stim_analog.spice
.include sequencer_gates.spice

.subckt stim_driver_gates vddh vddl vss iref clk pd en code5 code4 code3 code2 code1 code0 busy we ce

* pin buffers
xbclk clk_i clk vddl vss sg13g2_buf_1
xbpd pd_i pd vddl vss sg13g2_buf_1
xben en_i en vddl vss sg13g2_buf_1
xbc5 code5_i code5 vddl vss sg13g2_buf_1
xbc4 code4_i code4 vddl vss sg13g2_buf_1
xbc3 code3_i code3 vddl vss sg13g2_buf_1
xbc2 code2_i code2 vddl vss sg13g2_buf_1
xbc1 code1_i code1 vddl vss sg13g2_buf_1
xbc0 code0_i code0 vddl vss sg13g2_buf_1
xbrst rst_i rst_b vddl vss sg13g2_buf_1

* sequencer
xseq clk_i rst_i pd_i en_i code5_i code4_i code3_i code2_i code1_i code0_i sw0_q sw1_q sw2_q sw3_q sw4_q sw5_q
+ park_q stim_q rev_q lift_q busy_q vddl vss sequencer_gates

* sequencer output buffers
xbbusy busy busy_q vddl vss sg13g2_buf_1
xblift lift lift_q vddl vss sg13g2_buf_1
xbrev rev rev_q vddl vss sg13g2_buf_1
xbstim stim stim_q vddl vss sg13g2_buf_1
xbpark park park_q vddl vss sg13g2_buf_1
xbsw5 sw5 sw5_q vddl vss sg13g2_buf_1
xbsw4 sw4 sw4_q vddl vss sg13g2_buf_1
xbsw3 sw3 sw3_q vddl vss sg13g2_buf_1
xbsw2 sw2 sw2_q vddl vss sg13g2_buf_1
xbsw1 sw1 sw1_q vddl vss sg13g2_buf_1
xbsw0 sw0 sw0_q vddl vss sg13g2_buf_1

* analog site, KEEP returned to VDDL
xa vddh vddl vss iref iref cg cg vddl we ce pd_i sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift rst_b stim_analog

* estimated wire loads
cw_pd pd_i vss 30f
cw_clk clk_i vss 10f
.ends stim_driver_gates
