* vddl_clamp release of ok and rst_b after vddh and then vddl come up

* supplies
* vddh first with vddl absent, then vddl over 2 us as in the site benches
vhigh vddh 0 pwl(0 0 1u {vdd})
vlow vddl 0 pwl(0 0 3u 0 5u {vddl})

* clamp and loads
* about 0.5 pF on ok, the gates of the site's eleven shifters and their wire
xclamp vddh vddl 0 ok rst_b vddl_clamp
cw_ok ok 0 0.5p
xrstbuf rst_i rst_b vddl 0 sg13g2_buf_1

.save v(vddh) v(vddl) v(ok) v(rst_b)

.control
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 20n uic
let vddh = v(vddh)
let vddl = v(vddl)
let ok = v(ok)
let rst_b = v(rst_b)
wrdata release.txt vddh vddl ok rst_b
.endc
.end
