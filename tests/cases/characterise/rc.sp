* RC low-pass driven by a 1 ps edge, RC = 1 ns
v1 in 0 pwl(0 0 100p 0 101p 1.8 1 1.8)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 10p
wrdata rc.txt v(in) v(out)
quit
.endc
.end
