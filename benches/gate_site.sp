* the site with the sequencer as kit cells, supplies up with PD high, released at 15.5 us
.include ../spice/stim_driver_gates.spice
.include parts.sp

* supplies, both up with PD high
vhigh vddh_src 0 pwl(0 0 1u {vdd})
vddh_meter vddh_src vddh 0
vlow vddl_src 0 pwl(0 0 2u {vddl})
vddl_meter vddl_src vddl 0

xref iref_src vddh_src reference_mirror
viref iref_src iref 0

* controller, PD released 5 ns after a rising edge
vclk clk 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vddl} 15.505u {vddl} 15.506u 0)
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

* ngspice sets trtol to 1 for the d_cosim decks. this one has no XSPICE device, and at the default
* of 7 it stops with "timestep too small" on the switched rail as the header turns on. with trtol 1 it
* stops at a clock edge 2.5 to 4 us after the release, which the tighter charge tolerance cures.
* the looser reltol of the other long site decks gave the same power-down currents to 0.2%
.option trtol=1 chgtol=1e-16 itl4=100 reltol=1e-3
