CoupleDecap supply-port impedance
.include $ROOT/cells/coupledecap.spice
.include $ROOT/cells/coupledecap_control.spice
.include $ROOT/cells/coupledecap_bias.spice

.param ten=5n ton=1
.include $ROOT/benches/enable_trim.inc

* SUPPLY
* AC on VDD with VSS grounded; the buffer shares the supply so its levels follow the corner
Vsup vsup 0 dc {vdd} ac 1
Vidd vsup vdd 0
Xdut vdd 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

* the enabled operating point, for the output bias of each mismatch sample
op
let bias = v(xdut.xcore.out)
set bias_text = "$&bias"
echo "out_bias_v = $bias_text"

ac dec 40 1k 10g
set wr_singlescale
set wr_vecnames
option numdgt=9
let i_port = i(vidd)
wrdata ac.txt v(vdd) i_port v(xdut.xcore.out)
.endc
.end
