* the site with the sequencer as kit cells, supplies up with PD high
.include ../spice/stim_driver_gates.spice
.include parts.sp

* supplies, both up with PD high
vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl_src 0 pwl(0 0 2u {vddl})
vddl_meter vddl_src vddl 0

xref iref_src vddh_src reference_mirror
viref iref_src iref 0

* controller, PD released 5 ns after a rising edge where the deck sets pd_released, and asserted again at
* pd_asserted where the deck sets it
* the clock is a pwl with every edge listed, because at the pulse source's 31st rising edge the run of this
* site stopped at every option tried, and the pwl clock goes through
.include gate_clock.sp
.if (pd_asserted > 0)
vpd pd 0 pwl(0 {vddl} 5.505u {vddl} 5.506u 0 {pd_asserted} 0 {pd_asserted + 1e-9} {vddl})
.elseif (pd_released)
vpd pd 0 pwl(0 {vddl} 5.505u {vddl} 5.506u 0)
.else
vpd pd 0 {vddl}
.endif
ven en 0 {vddl}
vcode code 0 {vddl}

* logic pins through 200 ohm
r_clk clk clk_pin 200
r_pd pd pd_pin 200
r_en en en_pin 200
r_c5 code c5_pin 200
r_c4 code c4_pin 200
r_c3 code c3_pin 200
r_c2 code c2_pin 200
r_c1 code c1_pin 200
r_c0 code c0_pin 200
xsite vddh vddl 0 iref clk_pin pd_pin en_pin c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin busy we ce stim_driver_gates
c_busy busy 0 50f

vload we_load we 0
xload we_load ce electrode_load

* cshunt puts 0.1 fF from every node to ground. without it a newton iterate at a flip-flop node of the
* switched logic, unpowered while the clock runs, took a psp device to the log of a negative number, and ngspice
* carries that nan into every retry until the step is too small
.option cshunt=1e-16
