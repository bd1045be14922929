CoupleDecap wake and re-wake on the grid segment
.include $ROOT/cells/coupledecap.spice
.include $ROOT/benches/grid.inc
* the trim search sets the code
.param code=0
.include $ROOT/benches/trim_pins.inc

* ENABLE
* EN rises at ten from the disabled state, then drops for 1, 14, 20, 26 and 120 ns with 110 ns high
* between. The gaps below the enable delay re-arm the pulse through the control block's dip. The gaps
* are scaled by rewake, so the trim search runs with EN held high after ten.
.param ten=20n rewake=0 high=110n
.param f1={ten+high} r1={f1+1n}
.param f2={r1+high} r2={f2+14n}
.param f3={r2+high} r3={f3+20n}
.param f4={r3+high} r4={f4+26n}
.param f5={r4+high} r5={f5+120n}
.param gap={vdd*(1-rewake)}
.csparam corner_vdd={vdd}
.csparam bench_ten={ten}
Ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd}
+ {f1} {vdd} {f1+100p} {gap} {r1} {gap} {r1+100p} {vdd}
+ {f2} {vdd} {f2+100p} {gap} {r2} {gap} {r2+100p} {vdd}
+ {f3} {vdd} {f3+100p} {gap} {r3} {gap} {r3+100p} {vdd}
+ {f4} {vdd} {f4+100p} {gap} {r4} {gap} {r4+100p} {vdd}
+ {f5} {vdd} {f5+100p} {gap} {r5} {gap} {r5+100p} {vdd})
Ren en_src en_in 200
Xbuf en en_in vdd 0 sg13g2_buf_1

* MACRO AND BUFFER ON THE GRID SEGMENT
Xgrid vdd grid_segment
Vidd vdd pin 0
Xdut pin 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

* the bias is out at the enabled operating point on the same supply
op
let bias = v(xdut.xcore.out)
set bias_text = "$&bias"
echo "out_bias_v = $bias_text"

alterparam rewake=1
reset
save v(en) v(vdd) v(xdut.xcore.out)
tran 50p 880n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata grid_wake.txt v(en) v(vdd) v(xdut.xcore.out)
.endc
.end
