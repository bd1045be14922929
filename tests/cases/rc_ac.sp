RC port in small-signal AC
vsup vdd 0 dc 0 ac 1
r1 vdd out 1k
c1 out 0 1p
.control
set num_threads=1
ac dec 5 1meg 1g
set wr_singlescale
set wr_vecnames
wrdata rc_ac.txt v(vdd) v(out) i(vsup) vdb(out) v(vdd) - v(out)
.endc
.end
