CoupleDecap wake after short enable-low gaps
.include $ROOT/cells/coupledecap.spice
.include $ROOT/benches/trim_pins.inc

* ENABLE
* EN rises at ten, then drops for 5, 15, 40 and 400 ns with 60 ns high between. The gaps are
* scaled by rewake, so the trim search runs with EN held high after ten.
.param ten=20n rewake=0 high=60n
.param f1={ten+high} r1={f1+5n}
.param f2={r1+high} r2={f2+15n}
.param f3={r2+high} r3={f3+40n}
.param f4={r3+high} r4={f4+400n}
.param gap={vdd*(1-rewake)}
.csparam corner_vdd={vdd}
.csparam bench_ten={ten}
Ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd}
+ {f1} {vdd} {f1+100p} {gap} {r1} {gap} {r1+100p} {vdd}
+ {f2} {vdd} {f2+100p} {gap} {r2} {gap} {r2+100p} {vdd}
+ {f3} {vdd} {f3+100p} {gap} {r3} {gap} {r3+100p} {vdd}
+ {f4} {vdd} {f4+100p} {gap} {r4} {gap} {r4+100p} {vdd})
Xbuf en en_src vdd 0 sg13g2_buf_1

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

alterparam rewake=1
reset
save v(en) v(xdut.xcore.out)
tran 50p 850n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rewake.txt v(en) v(xdut.xcore.out)
.endc
.end
