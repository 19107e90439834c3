* VDDL sagging to 0.8 V in the middle of the stim phase, PD held low
.include ../spice/stim_driver.spice
.include parts.sp

vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl 0 pwl(0 0 0.5u 0 1.5u {vddl} 20u {vddl} 21u 0.8)
xref iref_src vddh_src reference_mirror
viref iref_src iref 0

vclk clk 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vddl} 5.505u {vddl} 5.506u 0)
ven en 0 {vddl}
vcode code 0 {vddl}
xsite vddh vddl iref clk pd en code code code code code code busy we ce driven_site
vload we_load we 0
xload we_load ce electrode_load

.save v(pd) v(vddl) i(viref) i(vload)
* the site's own currents, which the load's bleed through the discharge switches does not carry
.include switch_currents.sp

* currents here are judged to 1% of full scale or to 0.5 LSB, so the looser reltol is used; it takes about
* 30% less cpu time than the site-wide 1e-4 and gave the same figures to three digits.
* cshunt puts 0.1 fF from every node to ground. without it, and with a 20 ns step limit, the run stopped at
* slow_cold and at one more corner after the clamp took its pull-up from a reference
.option reltol=1e-3 cshunt=1e-16

* xspice lowers trtol to 1 in a deck with digital parts. the supplies come up at that tolerance, because a newton
* iterate of the power-up from zero can otherwise take a psp device to a nan. the rest of the run goes on at the
* default trtol of 7, which took about a third less cpu time at every corner
.control
set wr_singlescale
set wr_vecnames
stop when time > 4u
tran 5n 50u 0 200n uic
delete all
set xtrtol=7
resume
let iload = i(vload)
let iref = i(viref)
let pd = v(pd)
let vddl = v(vddl)
let isink = @n.xsite.x_site.xa.xbridge.xmbnwe.nsg13_hv_nmos[ids] - @n.xsite.x_site.xa.xbridge.xmbpwe.nsg13_hv_pmos[ids] + @n.xsite.x_site.xa.xbridge.xmbnce.nsg13_hv_nmos[ids] - @n.xsite.x_site.xa.xbridge.xmbpce.nsg13_hv_pmos[ids]
let itop = @n.xsite.x_site.xa.xbridge.xmtwe.nsg13_hv_pmos[ids] + @n.xsite.x_site.xa.xbridge.xmtce.nsg13_hv_pmos[ids]
wrdata safe.txt isink itop iload iref pd vddl
.endc
.end
