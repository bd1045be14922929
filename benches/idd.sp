CoupleDecap supply currents, disabled and at the highest code
.include $ROOT/cells/coupledecap.spice

* DISABLED COPY
Vdis vdis 0 dc {vdd}
Xoff vdis 0 0 vdis vdis vdis coupledecap

* CODE 7 COPY
Von von 0 dc {vdd}
Ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
Xbuf en en_src von 0 sg13g2_buf_1
Vidd von pin 0
Xon pin 0 en von von von coupledecap

.control
set num_threads=1
save i(vdis) i(vidd)
tran 100p 150n
meas tran idle avg i(vdis) from=100n to=150n
meas tran high avg i(vidd) from=100n to=150n
let idle_ua = -idle*1e6
let high_ma = high*1e3
set idle_text = "$&idle_ua"
set high_text = "$&high_ma"
echo "disabled_ua = $idle_text"
echo "max_code_ma = $high_text"
.endc
.end
