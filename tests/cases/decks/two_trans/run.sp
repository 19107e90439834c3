* a deck with two transients, whose record ends at the second
vhigh vddh 0 3.3
r1 vddh 0 1k
.control
tran 5n 40u
tran 5n 70u
.endc
.end
