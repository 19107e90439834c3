* one release and full-scale pulse through the VDDL header and the sequencer as kit cells
.param pd_released=1
.param pd_asserted=0
.include gate_site.sp

.save v(pd) v(we) v(ce) i(vload) i(viref) i(vddh_meter) i(vddl_meter)

* ngspice takes its trtol from the xspice variable xtrtol only in a deck that holds a digital device, so this
* pull-down, tied to nothing, lets the run change trtol where it resumes
adummy dummy_d dummy_pulldown
.model dummy_pulldown d_pulldown

* the run stopped on a nan iterate with a 100 ns step limit 2.8 us in, and went through with 50 ns. the power-up,
* the release at 5.5 us and the header's turn-on run at ngspice's default trtol of 7, because with trtol 14, a
* 100 ns step limit, reltol 1e-3 or chgtol 1e-13 from the start the run stopped between 1.6 and 5.5 us. from 8 us
* on, 2.5 us after the release, the run goes on at trtol 28, which took about 30% fewer newton iterations and
* moved the judged figure by 4e-5 percentage points
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
stop when time > 8u
tran 5n 94u 0 50n uic
delete all
set xtrtol=28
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
