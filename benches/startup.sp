* bias start-up after a 10 us VDDH ramp and after a power-down release
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 pwl(0 0 10u {vdd})
vlow vddl 0 {vddl}
xref x vddh reference_mirror

* code 0 and the sink parked, the bias and the branches it feeds timed apart
* the follower's source mirrors dac_bias inside the extracted core, whose devices are renumbered, so it is not probed
vpd pd 0 pwl(0 0 22u 0 22.001u {vddl} 30u {vddl} 30.001u 0)
vpark park 0 {vddl}
xsite vddh vddl x x cg cg vddl we ce pd 0 0 0 0 0 0 park 0 0 0 driven_analog
xload we ce electrode_load

.save v(vddh) v(pd)
+ @n.xsite.xa.xbias.xo1c.nsg13_hv_nmos[ids] @n.xsite.xa.xbias.xo2c.nsg13_hv_nmos[ids]
+ @n.xsite.xa.xota.xtail.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 10n 42u 0 20n uic
let vddh = v(vddh)
let pd = v(pd)
let dac_bias = abs(@n.xsite.xa.xbias.xo1c.nsg13_hv_nmos[ids])
let ota_bias = abs(@n.xsite.xa.xbias.xo2c.nsg13_hv_nmos[ids])
let ota_tail = abs(@n.xsite.xa.xota.xtail.nsg13_hv_pmos[ids])
wrdata startup.txt vddh pd dac_bias ota_bias ota_tail
.endc
.end
