* biphasic pulse at full scale through the whole site
.include ../spice/stim_driver.spice
.include parts.sp

* supplies, VDDL ramped so that the clamp resets the sequencer
vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl_src 0 pwl(0 0 0.5u 0 1.5u {vddl})
vddl_meter vddl_src vddl 0

xref iref_src vddh_src reference_mirror
viref iref_src iref 0

* controller, PD released 5 ns after a rising edge
vclk clk 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vddl} 5.505u {vddl} 5.506u 0 95.505u 0 95.506u {vddl})
ven en 0 {vddl}
vcode code 0 {vddl}
xsite vddh vddl iref clk pd en code code code code code code busy we ce driven_site

vload we_load we 0
xload we_load ce electrode_load

.save v(pd) v(we) v(ce) i(vload) i(viref) i(vddh_meter) i(vddl_meter)

* the looser reltol gave the same pulse, charge and power figures to three digits at every corner.
* cshunt puts 0.1 fF from every node to ground. without it a newton iterate at a high-impedance node, such as
* the clamp's pull-up stack, can take a psp device to the log of a negative number, and ngspice carries that
* nan into every retry until the step is too small
.option reltol=1e-3 cshunt=1e-16

* xspice lowers trtol to 1 in a deck with digital parts. the supplies come up at that tolerance, because a newton
* iterate of the power-up from zero can otherwise take a psp device to a nan. the rest of the run goes on at the
* default trtol of 7 with a 200 ns step limit, which took about 45% less cpu time at every corner
.control
set wr_singlescale
set wr_vecnames
stop when time > 4u
tran 5n 98u 0 200n uic
delete all
set xtrtol=7
resume
let iload = i(vload)
let iref = i(viref)
let pd = v(pd)
let we = v(we)
let ce = v(ce)
let ihigh = i(vddh_meter)
let ilow = i(vddl_meter)
wrdata pulse.txt iload iref pd we ce ihigh ilow
.endc
.end
