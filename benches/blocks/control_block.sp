CoupleDecap control block, enable drivers and clamp
.include ../../cells/coupledecap_control.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vsense vdd vdd_block 0
Vclamp_load clamp clamp_load 0
Ven_b_load en_b en_b_load 0

* STIMULUS
* The second enable pulse comes after TRIM1 is cleared, so te1 must stay low.
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0)
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
Vtrim2 trim2 0 {vdd}
Xb EN en_src vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xdut vdd_block 0 EN trim0 trim1 trim2 en_buf en_b te0 te1 te2 clamp en_arm coupledecap_control

* LOADS
XLen_n 0 en_buf 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLen_p vdd en_buf vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10
XLenb_n 0 en_b_load 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLenb_p vdd en_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10
XLte0_n 0 te0 0 0 sg13_lv_nmos w=30u l=0.13u ng=3
XLte0_p vdd te0 vdd vdd sg13_lv_pmos w=35u l=0.13u ng=5
XLte1_n 0 te1 0 0 sg13_lv_nmos w=30u l=0.13u ng=3
XLte1_p vdd te1 vdd vdd sg13_lv_pmos w=35u l=0.13u ng=5
XLte2_n 0 te2 0 0 sg13_lv_nmos w=30u l=0.13u ng=3
XLte2_p vdd te2 vdd vdd sg13_lv_pmos w=35u l=0.13u ng=5
XLc1 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc2 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc3 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc4 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc5 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc6 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc7 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc8 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc9 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u
XLc10 0 clamp_load 0 0 sg13_lv_nmos w=110u l=0.13u

.control
set num_threads=1
save vdd EN en_buf en_b te0 te1 te2 clamp vsense#branch vclamp_load#branch ven_b_load#branch
tran 20p 1500n 0 100p

* THRESHOLDS
let supply = v(vdd)[0]
let mid = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* Every figure starts at -999, which a failed measure leaves in place.
let clamp_fall = -999e-9
let clamp_rise = -999e-9
let clamp_high = -999e-9
let en_rise = -999e-9
let en_fall = -999e-9
let en_edge = -999e-9
let en_b_fall = -999e-9
let en_b_rise = -999e-9
let en_b_edge = -999e-9
let te0_rise = -999e-9
let te0_fall = -999e-9
let te1_rise = -999e-9
let te2_rise = -999e-9
let te2_fall = -999e-9
let te1_masked = -999
let clamp_enabled = -999
let idd_disabled = -999e-6
let idd_gates = -999e-6

* CLAMP
meas tran clamp_fall trig v(EN) val=$&mid rise=1 targ v(clamp) val=$&mid fall=1
meas tran clamp_rise trig v(clamp) val=$&low rise=1 td=55n targ v(clamp) val=$&high rise=1 td=55n
meas tran clamp_high trig v(EN) val=$&mid fall=1 targ v(clamp) val=$&high rise=1 td=55n
meas tran clamp_enabled max v(clamp) from=20n to=60n

* EN AND EN_B
meas tran en_rise trig v(EN) val=$&mid rise=1 targ v(en_buf) val=$&mid rise=1
meas tran en_fall trig v(EN) val=$&mid fall=1 targ v(en_buf) val=$&mid fall=1
meas tran en_edge trig v(en_buf) val=$&low rise=1 targ v(en_buf) val=$&high rise=1
meas tran en_b_fall trig v(EN) val=$&mid rise=1 targ v(en_b) val=$&mid fall=1
meas tran en_b_rise trig v(EN) val=$&mid fall=1 targ v(en_b) val=$&mid rise=1
meas tran en_b_edge trig v(en_b) val=$&high fall=1 targ v(en_b) val=$&low fall=1

* TRIM ENABLES
meas tran te0_rise trig v(EN) val=$&mid rise=1 targ v(te0) val=$&mid rise=1
meas tran te0_fall trig v(EN) val=$&mid fall=1 targ v(te0) val=$&mid fall=1
meas tran te1_rise trig v(EN) val=$&mid rise=1 targ v(te1) val=$&mid rise=1
meas tran te2_rise trig v(EN) val=$&mid rise=1 targ v(te2) val=$&mid rise=1
meas tran te2_fall trig v(EN) val=$&mid fall=1 targ v(te2) val=$&mid fall=1
meas tran te1_masked max v(te1) from=290n to=400n

* DISABLED CURRENT
meas tran idd_disabled avg vsense#branch from=1200n to=1500n
let gate_current = vclamp_load#branch + ven_b_load#branch
meas tran idd_gates avg gate_current from=1200n to=1500n

* FIGURES
let clamp_fall_ns = clamp_fall*1e9
let clamp_rise_ns = clamp_rise*1e9
let clamp_high_ns = clamp_high*1e9
let clamp_enabled_pct = 100*clamp_enabled/supply
let en_rise_ns = en_rise*1e9
let en_fall_ns = en_fall*1e9
let en_edge_ns = en_edge*1e9
let en_b_fall_ns = en_b_fall*1e9
let en_b_rise_ns = en_b_rise*1e9
let en_b_edge_ns = en_b_edge*1e9
let te0_rise_ns = te0_rise*1e9
let te0_fall_ns = te0_fall*1e9
let te1_rise_ns = te1_rise*1e9
let te2_rise_ns = te2_rise*1e9
let te2_fall_ns = te2_fall*1e9
let te1_masked_pct = 100*te1_masked/supply
let idd_disabled_ua = idd_disabled*1e6
let idd_load_gates_ua = idd_gates*1e6
let idd_own_ua = -999
if (idd_disabled > -1e-3) & (idd_gates > -1e-3)
  let idd_own_ua = idd_disabled_ua - idd_load_gates_ua
end
echo "clamp_fall_ns = $&clamp_fall_ns"
echo "clamp_rise_ns = $&clamp_rise_ns"
echo "clamp_high_ns = $&clamp_high_ns"
echo "clamp_enabled_pct = $&clamp_enabled_pct"
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "en_edge_ns = $&en_edge_ns"
echo "en_b_fall_ns = $&en_b_fall_ns"
echo "en_b_rise_ns = $&en_b_rise_ns"
echo "en_b_edge_ns = $&en_b_edge_ns"
echo "te0_rise_ns = $&te0_rise_ns"
echo "te0_fall_ns = $&te0_fall_ns"
echo "te1_rise_ns = $&te1_rise_ns"
echo "te2_rise_ns = $&te2_rise_ns"
echo "te2_fall_ns = $&te2_fall_ns"
echo "te1_masked_pct = $&te1_masked_pct"
echo "idd_disabled_ua = $&idd_disabled_ua"
echo "idd_load_gates_ua = $&idd_load_gates_ua"
echo "idd_own_ua = $&idd_own_ua"
.endc
.end
