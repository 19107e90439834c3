* VDDH ramped over 10 us while VDDL is absent, every logic pin low
.include ../spice/stim_driver.spice
.include parts.sp

vhigh vddh_src 0 pwl(0 0 10u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl 0 0
xref iref_src vddh_src reference_mirror
viref iref_src iref 0

vclk clk 0 0
vpd pd 0 0
ven en 0 0
vcode code 0 0
xsite vddh vddl iref clk pd en code code code code code code busy we ce driven_site
vload we_load we 0
xload we_load ce electrode_load

.save v(pd) v(vddl) i(viref) i(vload)
* the site's own currents, which the load's bleed through the discharge switches does not carry
.include switch_currents.sp

* currents here are judged to 1% of full scale or to 0.5 LSB, so the looser reltol is used; it takes about
* 30% less cpu time than the site-wide 1e-4 and gave the same figures to three digits.
* cshunt puts 0.1 fF from every node to ground. without it a newton iterate at a high-impedance node, such as
* the clamp's pull-up stack, can take a psp device to the log of a negative number, and ngspice carries that
* nan into every retry until the step is too small
.option reltol=1e-3 cshunt=1e-16

.control
set wr_singlescale
set wr_vecnames
tran 5n 30u 0 100n uic
let iload = i(vload)
let iref = i(viref)
let pd = v(pd)
let vddl = v(vddl)
let isink = @n.xsite.x_site.xa.xbridge.xmbnwe.nsg13_hv_nmos[ids] - @n.xsite.x_site.xa.xbridge.xmbpwe.nsg13_hv_pmos[ids] + @n.xsite.x_site.xa.xbridge.xmbnce.nsg13_hv_nmos[ids] - @n.xsite.x_site.xa.xbridge.xmbpce.nsg13_hv_pmos[ids]
let itop = @n.xsite.x_site.xa.xbridge.xmtwe.nsg13_hv_pmos[ids] + @n.xsite.x_site.xa.xbridge.xmtce.nsg13_hv_pmos[ids]
wrdata safe.txt isink itop iload iref pd vddl
.endc
.end
