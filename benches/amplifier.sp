CoupleDecap amplifier gain, pair and tail terms apart
.include $ROOT/cells/coupledecap_amplifier.spice
.include $ROOT/cells/coupledecap_driver.spice
.include $ROOT/cells/coupledecap_load.spice

* THE MACRO'S BLOCKS AT CODE 3, WITH PROBES INTO THE AMPLIFIER'S INPUT AND TAIL LINES
* The amplifier and driver are the schematic's blocks, since the drawn core cannot be opened here.
Vsup vdd 0 dc {vdd} ac 1
.param code=3
.include $ROOT/benches/trim_pins.inc
Ven en_src 0 dc {vdd}
Xbuf en en_src vdd 0 sg13g2_buf_1
Xcontrol vdd 0 en trim0 trim1 trim2 enable enable_b te0 te1 te2 clamp en_arm coupledecap_control
Xbias vdd 0 enable enable_b vdd inp inn tap nbias pbias rel_b rel coupledecap_bias
Vprobe_in inp inp_amp dc 0 ac 0
Vprobe_tail nbias nbias_amp dc 0 ac 0
Xamplifier vdd 0 inp_amp inn drive nbias_amp enable te0 te1 te2 coupledecap_amplifier
Xdriver vdd 0 drive out pbias enable enable_b rel_b rel te0 te1 te2 fold fold coupledecap_driver
Xload vdd 0 out clamp coupledecap_load
Cw_out out 0 120f
Cw_drive drive 0 15f

.control
set num_threads=1
* whole gain from the supply, a = 1 - drive / VDD
ac dec 40 1meg 3g
meas ac k_inp find vr(inp) at=30meg
meas ac k_tail find vr(nbias) at=30meg
let gain = 1 - v(drive)/v(vdd)
meas ac a_total find vr(gain) at=30meg
set k_inp_text = "$&k_inp"
set k_tail_text = "$&k_tail"

* pair alone: the input line driven, the supply quiet; the probe sits + on the bias side, so the
* amplifier sees minus its AC value
alter vsup ac = 0
alter vprobe_in ac = 1
ac dec 40 1meg 3g
let pair = v(drive)
meas ac pair_gain find vr(pair) at=30meg
let pair_mag = vm(drive)
let pair_low = pair_mag[0]
meas ac drive_pole when pair_mag=0.7071*pair_low fall=1
let drive_pole_mhz = drive_pole/1e6
set pair_text = "$&pair_gain"
print drive_pole_mhz

* tail alone
alter vprobe_in ac = 0
alter vprobe_tail ac = 1
ac dec 40 1meg 3g
let tail = v(drive)
meas ac tail_gain find vr(tail) at=30meg

let a_pair = $k_inp_text*$pair_text
let a_tail = $k_tail_text*tail_gain
print a_pair a_tail
.endc
.end
