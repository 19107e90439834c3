* a site deck that brings the supplies up, stops and resumes
vhigh vddh 0 pwl(0 0 1u 3.3)
r1 vddh 0 1k
.control
stop when time > 4u
tran 5n 182u 0 200n uic
delete all
set xtrtol=7
resume
wrdata safe.txt v(vddh)
.endc
.end
