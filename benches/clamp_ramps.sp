* vddl_clamp and one level shifter on a vddl ramp up at rate and down at fall_rate, set by the including deck

.param bottom = 0.5
.param top = 1.32
.param fall_rate = 40k
.param rise_at = 2.5u
.param top_at = {rise_at + (top - bottom) / rate}
.param hold_at = {top_at + 1u}
.param fall_at = {hold_at + 6u}
.param stop_at = {fall_at + (vddl - bottom) / fall_rate + 1u}
.csparam stop_at = {stop_at}

* supplies
* vddh comes up with vddl absent, then vddl rises to the top of its range and falls back to
* the corner's value, where the detector current is taken before the slow fall
vhigh vddh 0 pwl(0 0 1u {vdd})
vclamp_meter vddh clamp_vddh 0
vclamp_low vddl clamp_vddl 0
vlow vddl 0 pwl(0 0 2u 0 {rise_at} {bottom} {top_at} {top} {hold_at} {vddl} {fall_at} {vddl} {stop_at - 1u} {bottom})

* shifter input
* a 2.5 MHz square wave at the vddl level through the fall, so that each edge sees vddl 8 mV
* below the last
vclock clock 0 pulse(0 1 {fall_at} 1n 1n 199n 400n)
bin in 0 v = v(vddl) * v(clock)

* clamp and shifter
* the shifter's own ok is tied to vddh, so its floor shows whatever the clamp does
xclamp clamp_vddh clamp_vddl 0 ok rst_b vddl_clamp
xshifter in out out_b vddh vddh vddl 0 level_shifter

* loads
* about 0.5 pF on ok, the gates of the site's eleven shifters and their wire
cw_ok ok 0 0.5p
xrstbuf rst_i rst_b vddl 0 sg13g2_buf_1
cw_out out 0 30f
cw_out_b out_b 0 30f

.save v(vddh) v(vddl) v(ok) v(rst_b) v(in) v(out) i(vclamp_meter) i(vclamp_low)

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop_at 0 50n uic
let vddh = v(vddh)
let vddl = v(vddl)
let ok = v(ok)
let rst_b = v(rst_b)
let shifter_in = v(in)
let shifter_out = v(out)
let detector = i(vclamp_meter)
let detector_vddl = i(vclamp_low)
wrdata trip.txt vddh vddl ok rst_b shifter_in shifter_out detector detector_vddl
.endc
.end
