Series RLC supply with a 10 mA load step, zeta 0.022 near 145 MHz
vsup vdd 0 dc 1.2
l1 vdd x 2n
r1 x out 80.33m
c1 out 0 600p
iload out 0 pwl(0 0 10n 0 10.01n 10m)
.control
set num_threads=1
tran 100p 110n
set wr_singlescale
set wr_vecnames
wrdata rlc_step.txt v(out)
.endc
.end
