CoupleDecap wake from the disabled state
.include $ROOT/cells/coupledecap.spice

.param ten=20n ton=1
.include $ROOT/benches/enable_trim.inc

* QUIET SUPPLY
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 0.1
Vidd vdd pin 0
Xdut pin 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

* the bias is out at the enabled operating point
op
let bias = v(xdut.xcore.out)
set bias_text = "$&bias"
echo "out_bias_v = $bias_text"

save v(en) v(xdut.xcore.out) v(xdut.inp) v(xdut.inn) v(xdut.tap) v(xdut.wake_b) v(xdut.clamp) v(xdut.xbias.wake_b_local) v(xdut.xbias.wake_late)
tran 50p 120n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt v(en) v(xdut.xcore.out) v(xdut.inp) v(xdut.inn) v(xdut.tap) v(xdut.wake_b) v(xdut.clamp) v(xdut.xbias.wake_b_local) v(xdut.xbias.wake_late)
.endc
.end
