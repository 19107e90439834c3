* bias start-up after a 100 us VDDH ramp and after a power-down release
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh_src 0 pwl(0 0 100u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl 0 {vddl}
xref x vddh_src reference_mirror

* code 0 and the sink parked, so the VDDH current is the bias and what it feeds
vpd pd 0 pwl(0 0 130u 0 130.001u {vddl} 150u {vddl} 150.001u 0)
vpark park 0 {vddl}
xsite vddh vddl x x cg cg vddl we ce pd 0 0 0 0 0 0 park 0 0 0 driven_analog
xload we ce electrode_load

.save v(vddh) v(pd) i(vddh_meter)

.control
set wr_singlescale
set wr_vecnames
tran 20n 165u 0 50n uic
let ihigh = i(vddh_meter)
let vddh = v(vddh)
let pd = v(pd)
wrdata startup.txt ihigh vddh pd
.endc
.end
