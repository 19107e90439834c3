* every level shifter of the site switching into its own loads, both edges
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 pwl(0 0 50n {vdd})
vlow vddl 0 {vddl}
xref x vddh reference_mirror

* the bank rises at 100 ns and falls at 300 ns, rev a window later so that it never meets stim
vpd pd 0 pwl(0 {vddl} 100n {vddl} 101n 0 300n 0 301n {vddl})
von on 0 pwl(0 0 100n 0 101n {vddl} 300n {vddl} 301n 0)
vrev rev 0 pwl(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0)
xsite vddh vddl x x cg cg vddl we ce pd on on on on on on on on rev on driven_analog
xload we ce electrode_load

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 700n 0 0.1n uic
let sw0_in = v(xsite.sw0_in)
let sw1_in = v(xsite.sw1_in)
let sw2_in = v(xsite.sw2_in)
let sw3_in = v(xsite.sw3_in)
let sw4_in = v(xsite.sw4_in)
let sw5_in = v(xsite.sw5_in)
let park_in = v(xsite.park_in)
let stim_in = v(xsite.stim_in)
let rev_in = v(xsite.rev_in)
let lift_in = v(xsite.lift_in)
let run_in = v(xsite.xa.run_l)
let sw0_out = v(xsite.xa.sw0_h)
let sw1_out = v(xsite.xa.sw1_h)
let sw2_out = v(xsite.xa.sw2_h)
let sw3_out = v(xsite.xa.sw3_h)
let sw4_out = v(xsite.xa.sw4_h)
let sw5_out = v(xsite.xa.sw5_h)
let park_out = v(xsite.xa.park_h)
let stim_out = v(xsite.xa.stim_h)
let rev_out = v(xsite.xa.rev_h)
let lift_out = v(xsite.xa.lift_h)
let run_out = v(xsite.xa.run)
wrdata shift.txt sw0_in sw0_out sw1_in sw1_out sw2_in sw2_out sw3_in sw3_out sw4_in sw4_out sw5_in sw5_out park_in park_out stim_in stim_out rev_in rev_out lift_in lift_out run_in run_out
.endc
.end
