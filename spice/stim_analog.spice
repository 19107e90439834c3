.subckt stim_analog vddh vddl vss x xf cg cgs keep we ce pd sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift rst_b

* power-down input
xpdinv run_l pd vddl vss sg13g2_inv_1

* level-shifter bank
xls0 sw0 sw0_h sw0_hb ok vddh vddl vss level_shifter
xls1 sw1 sw1_h sw1_hb ok vddh vddl vss level_shifter
xls2 sw2 sw2_h sw2_hb ok vddh vddl vss level_shifter
xls3 sw3 sw3_h sw3_hb ok vddh vddl vss level_shifter
xls4 sw4 sw4_h sw4_hb ok vddh vddl vss level_shifter
xls5 sw5 sw5_h sw5_hb ok vddh vddl vss level_shifter
xlspark park park_h park_hb ok vddh vddl vss level_shifter
xlsstim stim stim_h stim_hb ok vddh vddl vss level_shifter
xlsrev rev rev_h rev_hb ok vddh vddl vss level_shifter
xlslift lift lift_h lift_hb ok vddh vddl vss level_shifter
xlsrun run_l run run_b ok vddh vddl vss level_shifter

* supervision and bias
xclamp vddh vddl vss ok rst_b vddl_clamp
xbias run run_b ibias_ota ibias_dac vddh vss bias_gen

* regulated sink
xota r n cg ibias_ota run run_b vddh vss sink_ota
xdac sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h x xf cgs s r n ibias_dac run run_b vddh vss dac_core

* steering
xbridge stim_h rev_h park_h lift_h run s keep we ce vddh vss h_bridge

* estimated wire loads between blocks
* the array's own buses n and r come from dac_core's extraction
cw_sw0 sw0_h vss 15f
cw_sw1 sw1_h vss 15f
cw_sw2 sw2_h vss 20f
cw_sw3 sw3_h vss 25f
cw_sw4 sw4_h vss 35f
cw_sw5 sw5_h vss 50f
cw_park park_h vss 30f
cw_stim stim_h vss 30f
cw_rev rev_h vss 30f
cw_lift lift_h vss 30f
cw_run run vss 60f
cw_runb run_b vss 60f
cw_ok ok vss 100f
cw_x x vss 30f
cw_cg cg vss 20f
cw_s s vss 80f
cw_we we vss 60f
cw_ce ce vss 60f
cw_ibo ibias_ota vss 20f
cw_ibd ibias_dac vss 20f
.ends stim_analog
