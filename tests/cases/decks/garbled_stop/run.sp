* a deck whose stop time is unreadable
vhigh vddh 0 3.3
r1 vddh 0 1k
.tran 5n 18x2u
.end
