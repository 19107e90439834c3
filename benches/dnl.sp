* sink current at every code, parked on the keep switch and read at KEEP
.include ../spice/stim_analog.spice
.include parts.sp

.param step=0.6u start=8u
vhigh vddh 0 pwl(0 0 1u {vdd})
vlow vddl 0 {vddl}
xref x reference_source
vkeep keep_src 0 {vddl}
vkeep_meter keep_src keep 0

* the code counts up one step at a time, each bit a square wave of twice the period of the one below
vpd pd 0 pwl(0 {vddl} 2u {vddl} 2.001u 0)
vb0 b0 0 pulse(0 {vddl} {start + step} 1n 1n {step - 1n} {2 * step})
vb1 b1 0 pulse(0 {vddl} {start + 2 * step} 1n 1n {2 * step - 1n} {4 * step})
vb2 b2 0 pulse(0 {vddl} {start + 4 * step} 1n 1n {4 * step - 1n} {8 * step})
vb3 b3 0 pulse(0 {vddl} {start + 8 * step} 1n 1n {8 * step - 1n} {16 * step})
vb4 b4 0 pulse(0 {vddl} {start + 16 * step} 1n 1n {16 * step - 1n} {32 * step})
vb5 b5 0 pulse(0 {vddl} {start + 32 * step} 1n 1n {32 * step - 1n} {64 * step})
vpark park 0 {vddl}
xsite vddh vddl x x cg cg keep we ce pd b0 b1 b2 b3 b4 b5 park 0 0 0 driven_analog
xload we ce electrode_load

.save v(vddl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(vkeep_meter)

.control
set wr_singlescale
set wr_vecnames
tran 10n 46.4u 8u 20n uic
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5)) / v(vddl)
let isink = i(vkeep_meter)
wrdata dnl.txt code isink
.endc
.end
