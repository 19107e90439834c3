* vddl_clamp trip points and one level shifter's floor, VDDL ramped slowly up and down

.param rate = 20k
.include clamp_ramps.sp
