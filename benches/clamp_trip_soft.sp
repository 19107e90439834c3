* vddl_clamp trip points and one level shifter's floor, VDDL rising at 10 mV/us as under a regulator's soft start

.param rate = 10k
.include clamp_ramps.sp
