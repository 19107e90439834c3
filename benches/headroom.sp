* full-scale current while the series capacitors charge WE down through 0.6 V
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 pwl(0 0 0.5u {vdd})
vlow vddl 0 {vddl}
xref x vddh reference_mirror

* the stim steering is held for 60 us, so that the charge on the series capacitors carries WE from about 1.7 V to below 0.6 V
vpd pd 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
von on 0 pwl(0 0 1u 0 1.001u {vddl})
vpark park 0 pwl(0 0 1u 0 1.001u {vddl} 9u {vddl} 9.001u 0)
vstim stim 0 pwl(0 0 9u 0 9.001u {vddl})
xsite vddh vddl x x cg cg vddl we ce pd on on on on on on park stim 0 on driven_analog

vload we_load we 0
xload we_load ce electrode_load

.save v(we) i(vload)

.control
set wr_singlescale
set wr_vecnames
tran 10n 70u 0 50n uic
let iload = i(vload)
let we = v(we)
wrdata headroom.txt iload we
.endc
.end
