* one release and full-scale pulse through the VDDL header and the sequencer as kit cells
.param pd_released=1
.include gate_site.sp

.save v(pd) v(we) v(ce) i(vload) i(viref) i(vddh_meter) i(vddl_meter)

* the run stopped on a nan iterate with a 100 ns step limit 2.8 us in, and went through with 50 ns
.control
set wr_singlescale
set wr_vecnames
tran 5n 94u 0 50n uic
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
