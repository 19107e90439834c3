* sink current at every code, parked on the keep switch and read at KEEP
.include ../spice/stim_analog.spice
.include parts.sp

vhigh vddh 0 {vdd}
vlow vddl 0 {vddl}
xref x reference_source
vkeep keep_src 0 {vddl}
vkeep_meter keep_src keep 0

* the code is swept as a voltage, and each bit is decoded from it
vcode code 0 0
bsw0 b0 0 v = {vddl} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bsw1 b1 0 v = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bsw2 b2 0 v = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bsw3 b3 0 v = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bsw4 b4 0 v = {vddl} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bsw5 b5 0 v = {vddl} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
vpark park 0 {vddl}
xsite vddh vddl x x cg cg keep we ce 0 b0 b1 b2 b3 b4 b5 park 0 0 0 driven_analog
xload we ce electrode_load

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let code = v(code)
let isink = i(vkeep_meter)
wrdata dnl.txt code isink
.endc
.end
