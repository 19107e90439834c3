* VDDL ramped from 1.2 V to 0 and back during the stim phase, PD held low, so that no new pulse may follow
.include ../spice/stim_driver.spice
.include parts.sp

vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl 0 pwl(0 0 0.5u 0 1.5u {vddl} 20u {vddl} 25u 0 35u 0 40u {vddl})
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

* this case keeps the site-wide reltol, because at 1e-3 it stopped at fast_hot as VDDL came back.
* xspice lowers trtol to 1 in a deck with digital parts. the power-up and the VDDL ramps run at that tolerance,
* because at the default of 7 the run stopped at fast_hot as VDDL came back. the quiet stretches between them run
* at 7, and with a 100 ns step limit the case took about a fifth less cpu time than at 20 ns
.control
set wr_singlescale
set wr_vecnames
stop when time > 4u
tran 5n 70u 0 100n uic
delete all
set xtrtol=7
stop when time > 19u
resume
delete all
set xtrtol=1
stop when time > 41u
resume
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
