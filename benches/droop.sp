CoupleDecap droop and ring after a 4 mA step, enabled against disabled
.include $ROOT/cells/coupledecap.spice

* EN rises at 5 ns; the step lands at 150 ns; EN falls at 450 ns for the disable step
.param ten=5n ton=445n tstep=150n
.include $ROOT/benches/enable_trim.inc

* GRID WITH THE ENABLED MACRO
Vgrid1 src1 0 dc {vdd}
Rgrid1 src1 mid1 0.4
Lgrid1 mid1 vdd 10n
Cgrid1 vdd 0 100p
Istep1 vdd 0 pwl(0 0 {tstep} 0 {tstep+1n} 4m)
Vidd vdd pin1 0
Xdut pin1 0 en trim0 trim1 trim2 coupledecap

* GRID WITH THE DISABLED MACRO
Vgrid2 src2 0 dc {vdd}
Rgrid2 src2 mid2 0.4
Lgrid2 mid2 grid2 10n
Cgrid2 grid2 0 100p
Istep2 grid2 0 pwl(0 0 {tstep} 0 {tstep+1n} 4m)
Xoff grid2 0 0 grid2 grid2 grid2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

save v(vdd) v(grid2) v(en)
tran 50p 650n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata droop.txt v(vdd) v(grid2) v(en)
.endc
.end
