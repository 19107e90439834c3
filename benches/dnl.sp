* sink current at every code, one dc point a code, parked on a keep switch and read at KEEP
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 {vdd}
vkeep keep 0 {vddl}
xref x reference_source

* swept code, bias and keep gate
vsweep sweep 0 0
xdrive sweep sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h run run_b keep_gate code_drive

* regulated sink as wired in stim_analog
xbias run run_b ibias_ota ibias_dac vddh 0 bias_gen
xota r n cg ibias_ota run run_b vddh 0 sink_ota
xdac sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h x x cg s r n ibias_dac run run_b vddh 0 dac_core

* keep switch, copied from h_bridge
* with the whole bridge parked, gmin and source stepping find no operating point unless its
* gate latches get nodesets, so only the keep device is placed
xkeep s keep_gate keep 0 sg13_hv_nmos w=20u l=0.45u ng=4

* klu runs this sweep about seven times faster than the default solver
.option klu

.control
* the transient fallback of a failed operating point is turned off, so such a point aborts the sweep
optran 1 1 1 0 1u 0
dc vsweep 0 63 1

* code read back at the switch gates, and the loop error that shows each point regulates
let code = (v(sw0_h) + 2 * v(sw1_h) + 4 * v(sw2_h) + 8 * v(sw3_h) + 16 * v(sw4_h) + 32 * v(sw5_h)) / v(vddh)
let isink = -i(vkeep)
let offset = v(n) - v(r)
set wr_singlescale
set wr_vecnames
wrdata dnl.txt code isink offset
.endc
.end
