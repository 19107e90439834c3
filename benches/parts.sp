* shared bench parts

.subckt electrode_load we ce
c_we we l1 10n
r_tissue l1 l2 10k
c_ce l2 l3 10n
c_block l3 ce 100n
* dc paths for the operating point, far slower than a pulse
r_we we l1 1g
r_ce l2 l3 1g
r_block l3 ce 1g
.ends electrode_load

* the reference as an ideal current with its source impedance
.subckt reference_source out
i_ref 0 out 8u
r_ref out 0 50meg
c_ref out 0 1p
.ends reference_source

* the reference as a PMOS mirror from VDDH, so that it runs out of headroom as a real one does
.subckt reference_mirror out vddh
i_set gate 0 8u
x_diode gate gate vddh vddh sg13_hv_pmos w=10u l=5u
x_out drain gate vddh vddh sg13_hv_pmos w=10u l=5u
r_ref drain 0 50meg
c_ref drain 0 1p
v_short drain out 0
.ends reference_mirror

* the whole site with every logic pin behind a 200 ohm source impedance
.subckt driven_site vddh vddl iref clk pd en code5 code4 code3 code2 code1 code0 busy we ce
r_clk clk clk_pin 200
r_pd pd pd_pin 200
r_en en en_pin 200
r_c5 code5 c5_pin 200
r_c4 code4 c4_pin 200
r_c3 code3 c3_pin 200
r_c2 code2 c2_pin 200
r_c1 code1 c1_pin 200
r_c0 code0 c0_pin 200
x_site vddh vddl 0 iref clk_pin pd_pin en_pin c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin busy we ce stim_driver
c_busy busy 0 50f
.ends driven_site

* the analog site with every logic input behind a 200 ohm source impedance
.subckt driven_analog vddh vddl x xf cg cgs keep we ce pd sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift
r_pd pd pd_in 200
r_sw0 sw0 sw0_in 200
r_sw1 sw1 sw1_in 200
r_sw2 sw2 sw2_in 200
r_sw3 sw3 sw3_in 200
r_sw4 sw4 sw4_in 200
r_sw5 sw5 sw5_in 200
r_park park park_in 200
r_stim stim stim_in 200
r_rev rev rev_in 200
r_lift lift lift_in 200
xa vddh vddl 0 x xf cg cgs keep we ce pd_in sw0_in sw1_in sw2_in sw3_in sw4_in sw5_in park_in stim_in rev_in lift_in rst_b stim_analog
c_rst rst_b 0 5f
.ends driven_analog

* code switches, run and the keep gate of the dc linearity benches, driven at vddh levels through 200 ohm
* the switch levels follow the swept code on sweep, and the 0.001 keeps floor clear of a sweep value that
* lands just below its integer
.subckt code_drive sweep sw0 sw1 sw2 sw3 sw4 sw5 run run_b keep_gate
v_run run_drive 0 {vdd}
v_run_b run_b_drive 0 0
v_keep keep_drive 0 {vdd}
r_run run_drive run 200
r_run_b run_b_drive run_b 200
r_keep keep_drive keep_gate 200
b_sw0 sw0_drive 0 v = {vdd} * (floor(v(sweep) + 0.001) - 2 * floor(v(sweep) / 2 + 0.001))
b_sw1 sw1_drive 0 v = {vdd} * (floor(v(sweep) / 2 + 0.001) - 2 * floor(v(sweep) / 4 + 0.001))
b_sw2 sw2_drive 0 v = {vdd} * (floor(v(sweep) / 4 + 0.001) - 2 * floor(v(sweep) / 8 + 0.001))
b_sw3 sw3_drive 0 v = {vdd} * (floor(v(sweep) / 8 + 0.001) - 2 * floor(v(sweep) / 16 + 0.001))
b_sw4 sw4_drive 0 v = {vdd} * (floor(v(sweep) / 16 + 0.001) - 2 * floor(v(sweep) / 32 + 0.001))
b_sw5 sw5_drive 0 v = {vdd} * (floor(v(sweep) / 32 + 0.001) - 2 * floor(v(sweep) / 64 + 0.001))
r_sw0 sw0_drive sw0 200
r_sw1 sw1_drive sw1 200
r_sw2 sw2_drive sw2 200
r_sw3 sw3_drive sw3 200
r_sw4 sw4_drive sw4 200
r_sw5 sw5_drive sw5 200
.ends code_drive
