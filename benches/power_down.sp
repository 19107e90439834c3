* supply current of the whole site held in power-down, clock running
.include ../spice/stim_driver.spice
.include parts.sp

vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl_src 0 pwl(0 0 2u {vddl})
vddl_meter vddl_src vddl 0
xref iref vddh_src reference_mirror

vclk clk 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 {vddl}
xsite vddh vddl iref clk pd 0 0 0 0 0 0 0 busy we ce driven_site
xload we ce electrode_load

.save i(vddh_meter) i(vddl_meter)
.tran 10n 30u 0 50n uic
.meas tran high_na avg par('i(vddh_meter)*1e9') from=20u to=30u
.meas tran low_na avg par('i(vddl_meter)*1e9') from=20u to=30u
.meas tran current_na param='high_na+low_na'
.end
