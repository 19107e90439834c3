* supply currents of the site in power-down after a release and a stim phase, sequencer as kit cells
.param pd_released=1
.param pd_asserted=15.505u
.include gate_site.sp

.save i(vddh_meter) i(vddl_meter) i(viref) v(xsite.xseq.vddl_sw)
.save i(v.xsite.vpin_meter) i(v.xsite.vanalog_meter) i(v.xsite.xseq.vhold_meter) i(v.xsite.xseq.vheader_meter)
.save v(xsite.sw0) v(xsite.sw1) v(xsite.sw2) v(xsite.sw3) v(xsite.sw4) v(xsite.sw5)
.save v(xsite.park) v(xsite.stim) v(xsite.rev) v(xsite.lift)

* ngspice takes its trtol from the xspice variable xtrtol only in a deck that holds a digital device, so this
* pull-down, tied to nothing, lets the run change trtol where it resumes
adummy dummy_d dummy_pulldown
.model dummy_pulldown d_pulldown

* PD is asserted 2 us into the stim phase, when the isolation gates hold live drive outputs. the currents are
* averaged once the switched rail has come down, and the shifter inputs are watched from 50 ns after PD.
* at fast_hot with a 50 ns step limit the run stopped on a timestep at a clock edge of the powered core, at
* 6.5 us at trtol 7, at 8.5 us at trtol 1 up to 8 us and 7 after, and at 10 us at trtol 1. it goes through
* with a 20 ns step limit and trtol 1 up to 1.5 us after PD, and only the power-down runs at trtol 7
.control
set xtrtol=1
stop when time > 17u
tran 5n 25u 0 20n uic
delete all
set xtrtol=7
resume

* stim output held by the isolation, and the rail left on the switched side
meas tran stim_live_v find v(xsite.stim) at=15.45u
let rail_v = v(xsite.xseq.vddl_sw)
meas tran rail_peak max rail_v from=21u to=25u
let rail_mv = rail_peak * 1000
print stim_live_v rail_mv

* supply currents
let high_na = i(vddh_meter) * 1e9
let low_na = i(vddl_meter) * 1e9
let pin_na = i(viref) * 1e9
meas tran vddh_na avg high_na from=21u to=25u
meas tran vddl_na avg low_na from=21u to=25u
meas tran iref_na avg pin_na from=21u to=25u
let current_na = vddh_na + vddl_na
print current_na vddh_na vddl_na

* breakdown by block
let analog_low = i(v.xsite.vanalog_meter) * 1e9
let hold_low = i(v.xsite.xseq.vhold_meter) * 1e9
let header_low = i(v.xsite.xseq.vheader_meter) * 1e9
let buffer_low = i(v.xsite.vpin_meter) * 1e9
meas tran analog_low_na avg analog_low from=21u to=25u
meas tran hold_na avg hold_low from=21u to=25u
meas tran header_na avg header_low from=21u to=25u
meas tran pd_buffer_na avg buffer_low from=21u to=25u
let logic_na = hold_na + pd_buffer_na
print analog_low_na hold_na pd_buffer_na header_na logic_na

* largest excursion of a shifter input from VSS after PD
let glitch_v = 0
foreach node sw0 sw1 sw2 sw3 sw4 sw5 park stim rev lift
  let wave = v(xsite.$node)
  let high_$node = 1e3
  let low_$node = 1e3
  meas tran high_$node max wave from=15.555u to=25u
  meas tran low_$node min wave from=15.555u to=25u
  if abs(high_$node) > glitch_v
    let glitch_v = abs(high_$node)
  end
  if abs(low_$node) > glitch_v
    let glitch_v = abs(low_$node)
  end
end
let glitch_mv = glitch_v * 1000
print glitch_mv
.endc
.end
