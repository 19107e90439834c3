* the site's level-shifter bank with vddl_clamp and the gate loads of stim_analog, every input switching at rise_at and fall_at

* supplies
* vddh rises over 1 us, because a 100 ns ramp left some mismatch samples with the clamp's
* pull-up stack stopping the transient near 150 ns
vlow vddl 0 pwl(0 0 20n {vddl})
vhigh vddh 0 pwl(0 0 20n 0 1.02u {vdd})

* inputs
* the bank waits until 5 us because the clamp's reference, started by the vddh ramp, holds ok
* below 90% of vddh until about 3.5 us at slow_cold. every input switches at once, pd inverted so
* that run_l moves with the rest.
vbank bank 0 pwl(0 0 {rise_at} 0 {rise_at + 1n} {vddl} {fall_at} {vddl} {fall_at + 1n} 0)
vpd pd_src 0 pwl(0 {vddl} {rise_at} {vddl} {rise_at + 1n} 0 {fall_at} 0 {fall_at + 1n} {vddl})
r_sw0 bank sw0 200
r_sw1 bank sw1 200
r_sw2 bank sw2 200
r_sw3 bank sw3 200
r_sw4 bank sw4 200
r_sw5 bank sw5 200
r_park bank park 200
r_stim bank stim 200
r_rev bank rev 200
r_lift bank lift 200
r_pd pd_src pd 200
* the power-down inverter of stim_analog, which drives run_l
xpdinv run_l pd vddl 0 sg13g2_inv_1

* bank and clamp
xls0 sw0 sw0_h sw0_hb ok vddh vddl 0 level_shifter
xls1 sw1 sw1_h sw1_hb ok vddh vddl 0 level_shifter
xls2 sw2 sw2_h sw2_hb ok vddh vddl 0 level_shifter
xls3 sw3 sw3_h sw3_hb ok vddh vddl 0 level_shifter
xls4 sw4 sw4_h sw4_hb ok vddh vddl 0 level_shifter
xls5 sw5 sw5_h sw5_hb ok vddh vddl 0 level_shifter
xlspark park park_h park_hb ok vddh vddl 0 level_shifter
xlsstim stim stim_h stim_hb ok vddh vddl 0 level_shifter
xlsrev rev rev_h rev_hb ok vddh vddl 0 level_shifter
xlslift lift lift_h lift_hb ok vddh vddl 0 level_shifter
xlsrun run_l run run_b ok vddh vddl 0 level_shifter
xclamp vddh vddl 0 ok rst_b vddl_clamp
* the reset pin buffer of stim_driver, as the rst_b load
xrstbuf rst_i rst_b vddl 0 sg13g2_buf_1

* gate loads
* a lighter equivalent of the site's fan-out: each group of gates on an output is one kit
* device of the same total gate area, a finger for each gate where they are alike. channels
* are tied to vss or vddh, so the dac switches, whose channel sits near n, load slightly more.
* dac_core unit switches, 1 to 32 a bit
xg_sw0 0 sw0_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xg_sw1 0 sw1_h 0 0 sg13_hv_nmos w=2u l=0.45u ng=2
xg_sw2 0 sw2_h 0 0 sg13_hv_nmos w=4u l=0.45u ng=4
xg_sw3 0 sw3_h 0 0 sg13_hv_nmos w=8u l=0.45u ng=8
xg_sw4 0 sw4_h 0 0 sg13_hv_nmos w=16u l=0.45u ng=16
xg_sw5 0 sw5_h 0 0 sg13_hv_nmos w=32u l=0.45u ng=32
* h_bridge: park inverter and both hold nand3
xgp_park vddh park_h vddh vddh sg13_hv_pmos w=3u l=0.45u ng=3
xgn_park 0 park_h 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=3
* h_bridge: stim inverter and ce top nand4
xgp_stim vddh stim_h vddh vddh sg13_hv_pmos w=2u l=0.45u ng=2
xgn_stim 0 stim_h 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=2
* h_bridge: rev inverter and we top nand4
xgp_rev vddh rev_h vddh vddh sg13_hv_pmos w=2u l=0.45u ng=2
xgn_rev 0 rev_h 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=2
* h_bridge: discharge nand2
xgp_lift vddh lift_h vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xgn_lift 0 lift_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
* run: six h_bridge gates, bias_gen kick enable and two switches, two in sink_ota, one in dac_core
xgp_run vddh run vddh vddh sg13_hv_pmos w=11u l=0.45u ng=11
xgn_run 0 run 0 0 sg13_hv_nmos w=11u l=0.45u ng=7
* run_b: bias_gen kick pull-up stack and three switches, three in sink_ota, three in dac_core
xgp_run_b vddh run_b vddh vddh sg13_hv_pmos w=0.9u l=20u ng=3
xgn_run_b 0 run_b 0 0 sg13_hv_nmos w=8.5u l=0.45u ng=9

* estimated wire loads
cw_sw0 sw0_h 0 15f
cw_sw1 sw1_h 0 15f
cw_sw2 sw2_h 0 20f
cw_sw3 sw3_h 0 25f
cw_sw4 sw4_h 0 35f
cw_sw5 sw5_h 0 50f
cw_park park_h 0 30f
cw_stim stim_h 0 30f
cw_rev rev_h 0 30f
cw_lift lift_h 0 30f
cw_run run 0 60f
cw_runb run_b 0 60f
cw_ok ok 0 100f
