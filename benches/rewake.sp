CoupleDecap wake after short enable-low gaps
.include $ROOT/cells/coupledecap.spice
* the trim search sets the code
.param code=0
.include $ROOT/benches/trim_pins.inc

* ENABLE
* EN rises at ten, then drops for 1, 5, 15, 20, 25, 30, 35 and 400 ns with 60 ns high between.
* The gaps from 15 to 35 ns straddle the enable delay (14 to 31 ns over the corners), so EN rises
* both before and after en has fallen. The gaps are scaled by rewake, so the trim search runs with
* EN held high after ten.
.param ten=20n rewake=0 high=60n
.param f1={ten+high} r1={f1+1n}
.param f2={r1+high} r2={f2+5n}
.param f3={r2+high} r3={f3+15n}
.param f4={r3+high} r4={f4+20n}
.param f5={r4+high} r5={f5+25n}
.param f6={r5+high} r6={f6+30n}
.param f7={r6+high} r7={f7+35n}
.param f8={r7+high} r8={f8+400n}
.param gap={vdd*(1-rewake)}
.csparam corner_vdd={vdd}
.csparam bench_ten={ten}
Ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd}
+ {f1} {vdd} {f1+100p} {gap} {r1} {gap} {r1+100p} {vdd}
+ {f2} {vdd} {f2+100p} {gap} {r2} {gap} {r2+100p} {vdd}
+ {f3} {vdd} {f3+100p} {gap} {r3} {gap} {r3+100p} {vdd}
+ {f4} {vdd} {f4+100p} {gap} {r4} {gap} {r4+100p} {vdd}
+ {f5} {vdd} {f5+100p} {gap} {r5} {gap} {r5+100p} {vdd}
+ {f6} {vdd} {f6+100p} {gap} {r6} {gap} {r6+100p} {vdd}
+ {f7} {vdd} {f7+100p} {gap} {r7} {gap} {r7+100p} {vdd}
+ {f8} {vdd} {f8+100p} {gap} {r8} {gap} {r8+100p} {vdd})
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
tran 50p 1055n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rewake.txt v(en) v(xdut.xcore.out)
.endc
.end
