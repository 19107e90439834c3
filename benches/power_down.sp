* supply and reference pin currents of the site in power-down, sequencer as kit cells, clock running
.param pd_released=0
.include gate_site.sp

.save i(vddh_meter) i(vddl_meter) i(viref)

.control
tran 5n 15.2u 0 20n uic
let high_na = i(vddh_meter) * 1e9
let low_na = i(vddl_meter) * 1e9
let pin_na = i(viref) * 1e9
meas tran vddh_na avg high_na from=10u to=15u
meas tran vddl_na avg low_na from=10u to=15u
meas tran iref_na avg pin_na from=10u to=15u
let current_na = vddh_na + vddl_na
print current_na
.endc
.end
