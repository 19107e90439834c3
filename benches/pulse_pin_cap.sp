* full-scale biphasic pulse with 2 pF added on each electrode pin
.include pulse.sp

c_pin_we we 0 2p
c_pin_ce ce 0 2p
