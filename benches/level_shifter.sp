* the site's level-shifter bank switching into its own loads, both edges

.param rise_at = 5u
.param fall_at = 5.04u

.include shifter_bank.sp

.save v(ok) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(park) v(stim) v(rev) v(lift) v(run_l)
+ v(sw0_h) v(sw1_h) v(sw2_h) v(sw3_h) v(sw4_h) v(sw5_h) v(park_h) v(stim_h) v(rev_h) v(lift_h) v(run)

.control
set wr_singlescale
set wr_vecnames
* stop 40 ns after fall_at. the step control takes steps of 5 to 65 ps across the edges,
* so tmax only sets the pace of the wait for the clamp.
tran 0.1n 5.08u 0 50n uic
let ok = v(ok)
let sw0_in = v(sw0)
let sw1_in = v(sw1)
let sw2_in = v(sw2)
let sw3_in = v(sw3)
let sw4_in = v(sw4)
let sw5_in = v(sw5)
let park_in = v(park)
let stim_in = v(stim)
let rev_in = v(rev)
let lift_in = v(lift)
let run_in = v(run_l)
let sw0_out = v(sw0_h)
let sw1_out = v(sw1_h)
let sw2_out = v(sw2_h)
let sw3_out = v(sw3_h)
let sw4_out = v(sw4_h)
let sw5_out = v(sw5_h)
let park_out = v(park_h)
let stim_out = v(stim_h)
let rev_out = v(rev_h)
let lift_out = v(lift_h)
let run_out = v(run)
wrdata shift.txt ok sw0_in sw0_out sw1_in sw1_out sw2_in sw2_out sw3_in sw3_out sw4_in sw4_out sw5_in sw5_out park_in park_out stim_in stim_out rev_in rev_out lift_in lift_out run_in run_out
.endc
.end
