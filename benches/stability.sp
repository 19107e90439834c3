* loop gain of the sink regulation loop and of the replica loop, by voltage and current injection
.include parts.sp

.param code=1 instim=0
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)} bit5={floor(code / 32) - 2 * floor(code / 64)}
vhigh vddh 0 {vdd}
vkeep keep 0 {vddl}
xref x reference_source

* probes at the two loop breaks, driver side first
vprobe_x xf x dc 0 ac 0
iprobe_x 0 x dc 0 ac 0
vprobe_cg cgs cg dc 0 ac 0
iprobe_cg 0 cg dc 0 ac 0

* run and code switches at vddh levels
vrun run_src 0 {vdd}
rrun run_src run 200
vrun_b run_b_src 0 0
rrun_b run_b_src run_b 200
vsw0 sw0_src 0 {vdd * bit0}
rsw0 sw0_src sw0_h 200
vsw1 sw1_src 0 {vdd * bit1}
rsw1 sw1_src sw1_h 200
vsw2 sw2_src 0 {vdd * bit2}
rsw2 sw2_src sw2_h 200
vsw3 sw3_src 0 {vdd * bit3}
rsw3 sw3_src sw3_h 200
vsw4 sw4_src 0 {vdd * bit4}
rsw4 sw4_src sw4_h 200
vsw5 sw5_src 0 {vdd * bit5}
rsw5 sw5_src sw5_h 200

* bias and sink
xbias run run_b ibias_ota ibias_dac vddh 0 bias_gen
xota r n cg ibias_ota run run_b vddh 0 sink_ota
xdac sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h x xf cgs s r n ibias_dac run run_b vddh 0 dac_core

* steering
* h_bridge's break-before-make interlocks and keep hold are latches with no unique dc state, and with
* the block in place the operating point failed or settled with a switch in the wrong state. its switch
* devices are copied here instead, each gate driven through 200 ohm at the level its driver holds.
vgate_on gate_on 0 {vdd}
vgate_stim gate_stim 0 {vdd * instim}
vgate_park gate_park 0 {vdd * (1 - instim)}
rtp_we gate_on tp_we 200
rtp_ce gate_park tp_ce 200
rbn_we gate_stim bn_we 200
rbp_we gate_park bp_we 200
rbn_ce 0 bn_ce 200
rbp_ce gate_on bp_ce 200
rdn_we gate_park dn_we 200
rdn_ce gate_park dn_ce 200
rkn gate_park kn 200
xmtwe we tp_we vddh vddh sg13_hv_pmos w=40u l=0.45u ng=8 ; h_bridge copy
xmtce ce tp_ce vddh vddh sg13_hv_pmos w=40u l=0.45u ng=8 ; h_bridge copy
xmbnwe we bn_we s 0 sg13_hv_nmos w=60u l=0.45u ng=10 ; h_bridge copy
xmbpwe we bp_we s vddh sg13_hv_pmos w=60u l=0.45u ng=10 ; h_bridge copy
xmbnce ce bn_ce s 0 sg13_hv_nmos w=60u l=0.45u ng=10 ; h_bridge copy
xmbpce ce bp_ce s vddh sg13_hv_pmos w=60u l=0.45u ng=10 ; h_bridge copy
xmdwe we dn_we 0 0 sg13_hv_nmos w=2u l=0.45u ng=2 ; h_bridge copy
xmdce ce dn_ce 0 0 sg13_hv_nmos w=2u l=0.45u ng=2 ; h_bridge copy
xmkeep s kn keep 0 sg13_hv_nmos w=20u l=0.45u ng=4 ; h_bridge copy

* in stim the series capacitors, a few ohms at the loop frequencies, stand as their mid-phase voltage
vcharge ce l1 {0.26 * instim}
rtissue l1 we 10k

* estimated wire loads
cw_sw0 sw0_h 0 15f
cw_sw1 sw1_h 0 15f
cw_sw2 sw2_h 0 20f
cw_sw3 sw3_h 0 25f
cw_sw4 sw4_h 0 35f
cw_sw5 sw5_h 0 50f
cw_run run 0 60f
cw_run_b run_b 0 60f
cw_x x 0 30f
cw_cg cg 0 20f
cw_r r 0 20f
cw_n n 0 40f
cw_s s 0 80f
cw_we we 0 60f
cw_ce ce 0 60f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_dac ibias_dac 0 20f

* with sparse 1.3 the operating point at slow_cold spends about 6 of its 8 s factoring, so klu is used
.option klu
.save v(cg) v(cgs) v(x) v(xf) i(vprobe_cg) i(vprobe_x)

.control
set wr_singlescale
set wr_vecnames
foreach instim 0 1
  foreach code 1 8 63
    alterparam code = $code
    alterparam instim = $instim
    reset
    * at every corner the operating point fails by gmin and by source stepping and is found by ngspice's
    * transient fallback, so the deck goes straight to that fallback, which took about a quarter less time
    optran 0 0 0 100n 10u 0

    * a failed analysis leaves the last plot current, so each one starts from none
    destroy all
    alter vprobe_cg acmag = 1
    ac dec 100 100 1g
    let re_driver = real(v(cg))
    let im_driver = imag(v(cg))
    let re_load = real(v(cgs))
    let im_load = imag(v(cgs))
    wrdata loop_cg_code{$code}_stim{$instim}_v.txt re_driver im_driver re_load im_load
    alter vprobe_cg acmag = 0

    destroy all
    alter iprobe_cg acmag = 1
    ac dec 100 100 1g
    let re_load_current = real(-i(vprobe_cg))
    let im_load_current = imag(-i(vprobe_cg))
    wrdata loop_cg_code{$code}_stim{$instim}_i.txt re_load_current im_load_current
    alter iprobe_cg acmag = 0

    destroy all
    alter vprobe_x acmag = 1
    ac dec 100 100 1g
    let re_driver = real(v(x))
    let im_driver = imag(v(x))
    let re_load = real(v(xf))
    let im_load = imag(v(xf))
    wrdata loop_x_code{$code}_stim{$instim}_v.txt re_driver im_driver re_load im_load
    alter vprobe_x acmag = 0

    destroy all
    alter iprobe_x acmag = 1
    ac dec 100 100 1g
    let re_load_current = real(-i(vprobe_x))
    let im_load_current = imag(-i(vprobe_x))
    wrdata loop_x_code{$code}_stim{$instim}_i.txt re_load_current im_load_current
    alter iprobe_x acmag = 0
  end
end
.endc
.end
