CoupleDecap effective capacitance from a supply ripple after wake-up
.include $ROOT/cells/coupledecap.spice

.param ten=5n ton=1 ripple=0
.include $ROOT/benches/enable_trim.inc

* SUPPLY WITH RIPPLE
* 20 mV at 150 MHz from 60 ns, well after the wake; ripple=0 during the trim search
Vsup vsup 0 dc {vdd} sin({vdd} {ripple} 150meg 60n)
Rsup vsup vdd 0.1
Vidd vdd pin 0
Xdut pin 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

alterparam ripple=20m
reset
save v(pin) i(vidd)
tran 50p 220n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata function.txt v(pin) i(vidd)
.endc
.end
