* full-scale settling from power-down release, steering into WE applied at the same time
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 pwl(0 0 1u {vdd})
vlow vddl 0 {vddl}
xref x vddh reference_mirror

vpd pd 0 pwl(0 {vddl} 2u {vddl} 2.001u 0)
von on 0 pwl(0 0 2u 0 2.001u {vddl})
xsite vddh vddl x x cg cg vddl we ce pd on on on on on on 0 on 0 on driven_analog

vload we_load we 0
xload we_load ce electrode_load

.save v(pd) v(x) v(xsite.xa.xdac.g) v(cg) i(vload)

.control
set wr_singlescale
set wr_vecnames
tran 5n 18u 0 20n uic
let iload = i(vload)
let pd = v(pd)
let x = v(x)
let g = v(xsite.xa.xdac.g)
let cg = v(cg)
wrdata settle.txt iload pd x g cg
.endc
.end
