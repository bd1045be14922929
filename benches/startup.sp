CoupleDecap start-up on a supply ramp with EN following
.include $ROOT/cells/coupledecap.spice

.param ten=5n ton=1 ramp=0
.include $ROOT/benches/enable_trim.inc

* RAMPED SUPPLY
* ramp=0 for the trim search and the operating point, 1 for the 1 us ramp from 0 V
Vsup vsup 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1u {vdd})
Rsup vsup vdd 0.1
Vidd vdd pin 0
Xdut pin 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

op
let bias = v(xdut.xcore.out)
set bias_text = "$&bias"
echo "out_bias_v = $bias_text"

* EN follows VDD through the buffer from the start
alterparam ramp=1
alterparam ten=1p
reset
save v(xdut.xcore.out) v(vdd)
tran 1n 12u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.txt v(xdut.xcore.out) v(vdd)
.endc
.end
