* dac_core full-scale current at code 63 against IREF, with n held at r by an ideal loop
.include ../spice/dac_core.spice

vhigh vddh 0 {vdd}
vrun run 0 {vdd}
vrun_b run_b 0 0
vcode code 0 {vdd}
vs s 0 1.0

* bias_gen's 2 uA out of ibias, and IREF into x
ibias ibias 0 2u
iref 0 x 8u

* stands in for sink_ota: drives the cascode gate until n sits on r
ecgs cgs 0 r n 1000

xdac code code code code code code x x cgs s r n ibias run run_b vddh 0 dac_core

.control
dc iref 6u 10u 1u
let isink = -i(vs)
let offset = v(n) - v(r)
set wr_singlescale
set wr_vecnames
wrdata dac_core_fs.txt isink offset
.endc
.end
