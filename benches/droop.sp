CoupleDecap droop and ring after a 4 mA step, enabled against disabled
.include $ROOT/cells/coupledecap.spice

* EN rises at 5 ns; the step lands at 150 ns; EN falls at 450 ns for the disable step
.param ten=5n ton=445n tstep=150n istep=4m
.include $ROOT/benches/enable_trim.inc
.include $ROOT/benches/grid.inc

* GRID WITH THE ENABLED MACRO
Xgrid1 vdd grid_segment
Istep1 vdd 0 pwl(0 0 {tstep} 0 {tstep+1n} {istep})
Vidd vdd pin1 0
Xdut pin1 0 en trim0 trim1 trim2 coupledecap

* GRID WITH THE DISABLED MACRO
Xgrid2 grid2 grid_segment
Istep2 grid2 0 pwl(0 0 {tstep} 0 {tstep+1n} {istep})
Xoff grid2 0 0 grid2 grid2 grid2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

save v(vdd) v(grid2) v(en)
tran 100p 650n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata droop.txt v(vdd) v(grid2) v(en)
.endc
.end
