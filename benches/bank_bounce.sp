* two level shifters holding still on the clamp's ok line while the rest of the bank switches at once

.param rise_at = 5u
.param fall_at = 5.04u

.include shifter_bank.sp

* shifters that hold
* one input high and one low, with the park gate load, on the same ok line as the bank
r_hold_high vddl hold_high 200
r_hold_low 0 hold_low 200
xlshigh hold_high high_h high_hb ok vddh vddl 0 level_shifter
xlslow hold_low low_h low_hb ok vddh vddl 0 level_shifter
xgp_high vddh high_h vddh vddh sg13_hv_pmos w=3u l=0.45u ng=3
xgn_high 0 high_h 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=3
xgp_low vddh low_h vddh vddh sg13_hv_pmos w=3u l=0.45u ng=3
xgn_low 0 low_h 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=3
cw_high high_h 0 30f
cw_low low_h 0 30f
cw_high_b high_hb 0 10f
cw_low_b low_hb 0 10f

.save v(ok) v(vddh) v(sw5) v(high_h) v(high_hb) v(low_h) v(low_hb)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5.08u 0 50n uic
let ok = v(ok)
let vddh = v(vddh)
let bank_in = v(sw5)
let high_out = v(high_h)
let high_out_b = v(high_hb)
let low_out = v(low_h)
let low_out_b = v(low_hb)
wrdata bounce.txt ok vddh bank_in high_out high_out_b low_out low_out_b
.endc
.end
