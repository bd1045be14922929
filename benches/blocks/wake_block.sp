CoupleDecap wake block, pulse after enable
.include ../../cells/coupledecap_control.spice
.include ../../cells/coupledecap_wake.spice
.param ramp=10n

* STEADY SUPPLY
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
Xb EN en_src vdd 0 sg13g2_buf_1
Xctl vdd 0 EN vdd vdd vdd en_buf en_b te0 te1 te2 clamp en_arm coupledecap_control
Xdut vdd 0 en_arm wake_b coupledecap_wake
XLen_n 0 en_buf 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLen_p vdd en_buf vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10
XLwake_n 0 wake_b 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLwake_p vdd wake_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10

* RAMPED SUPPLY
* Enable is high from the start, then is cycled once to show the chain still pulses.
* The run is 400 ns long, which covers ramps up to about 150 ns.
Vramp vramp 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
Vrampen ramp_src 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {ramp+150n} {vdd} {ramp+150.1n} 0 {ramp+200n} 0 {ramp+200.1n} {vdd})
Xrb ramp_pin ramp_src vramp 0 sg13g2_buf_1
Xrctl vramp 0 ramp_pin vramp vramp vramp ramp_en ramp_en_b ramp_te0 ramp_te1 ramp_te2 ramp_clamp ramp_en_arm coupledecap_control
Xrdut vramp 0 ramp_en_arm ramp_wake_b coupledecap_wake
XLren_n 0 ramp_en 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLren_p vramp ramp_en vramp vramp sg13_lv_pmos w=100u l=0.13u ng=10
XLrwake_n 0 ramp_wake_b 0 0 sg13_lv_nmos w=90u l=0.13u ng=9
XLrwake_p vramp ramp_wake_b vramp vramp sg13_lv_pmos w=100u l=0.13u ng=10

.control
set num_threads=1
save vdd en_buf en_arm wake_b vramp ramp_en ramp_wake_b
tran 20p 400n 0 50p

* THRESHOLDS
let supply = v(vdd)[0]
let mid = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* Every figure starts at -999, which a failed measure leaves in place.
let pulse = -999e-9
let pulse_delay = -999e-9
let pulse_low = -999
let fall_edge = -999e-9
let rise_edge = -999e-9
let rest_disabled = -999
let rest_enabled = -999
let after_fall = -999
let supply_up = -999e-9
let ramp_end = -999e-9
let next_pulse = -999e-9

* PULSE
meas tran pulse trig v(wake_b) val=$&mid fall=1 targ v(wake_b) val=$&mid rise=1
meas tran pulse_delay trig v(en_arm) val=$&mid rise=1 targ v(wake_b) val=$&mid fall=1
meas tran pulse_low min v(wake_b) from=10n to=30n
meas tran fall_edge trig v(wake_b) val=$&high fall=1 targ v(wake_b) val=$&low fall=1
meas tran rise_edge trig v(wake_b) val=$&low rise=1 targ v(wake_b) val=$&high rise=1

* REST LEVELS AND FALLING ENABLE
meas tran rest_disabled min v(wake_b) from=1n to=10n
meas tran rest_enabled min v(wake_b) from=40n to=60n
meas tran after_fall min v(wake_b) from=60n to=100n

* SUPPLY RAMP
meas tran supply_up when v(vramp)=$&high rise=1
meas tran ramp_end when v(ramp_wake_b)=$&mid rise=1
let next_start = supply_up + 100e-9
meas tran next_pulse trig v(ramp_wake_b) val=$&mid fall=1 td=$&next_start targ v(ramp_wake_b) val=$&mid rise=1 td=$&next_start

* FIGURES
let pulse_ns = pulse*1e9
let pulse_delay_ns = pulse_delay*1e9
let pulse_low_pct = 100*pulse_low/supply
let fall_edge_ns = fall_edge*1e9
let rise_edge_ns = rise_edge*1e9
let rest_disabled_pct = 100*rest_disabled/supply
let rest_enabled_pct = 100*rest_enabled/supply
let after_fall_pct = 100*after_fall/supply
let ramp_pulse_ns = -999
if (ramp_end > 0) & (supply_up > 0)
  let ramp_pulse_ns = (ramp_end - supply_up)*1e9
end
let next_pulse_ns = next_pulse*1e9
echo "pulse_ns = $&pulse_ns"
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "pulse_low_pct = $&pulse_low_pct"
echo "fall_edge_ns = $&fall_edge_ns"
echo "rise_edge_ns = $&rise_edge_ns"
echo "rest_disabled_pct = $&rest_disabled_pct"
echo "rest_enabled_pct = $&rest_enabled_pct"
echo "after_fall_pct = $&after_fall_pct"
echo "ramp_pulse_ns = $&ramp_pulse_ns"
echo "next_pulse_ns = $&next_pulse_ns"
.endc
.end
