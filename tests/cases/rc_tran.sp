RC port driven by a 100 MHz sine
vsup vdd 0 sin(0.6 0.1 100meg)
r1 vdd out 1k
c1 out 0 1p
.control
set num_threads=1
tran 50p 60n 0 50p
set wr_singlescale
set wr_vecnames
wrdata rc_tran.txt v(vdd) v(out) i(vsup)
.endc
.end
