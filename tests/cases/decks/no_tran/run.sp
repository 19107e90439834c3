* a deck without a transient
vhigh vddh 0 3.3
r1 vddh 0 1k
.control
op
.endc
.end
