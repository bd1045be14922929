CoupleDecap flipped-follower loop, broken at the shunt sink's gate
.include $ROOT/cells/coupledecap_wake.spice
.include $ROOT/cells/coupledecap_amplifier.spice
.include $ROOT/cells/coupledecap_driver.spice
.include $ROOT/cells/coupledecap_load.spice

* THE MACRO'S BLOCKS, WIRED AS AT THE TOP LEVEL BUT FOR THE BREAK
* The core's blocks are the schematic's, since the loop cannot be broken inside the drawn core.
Vsup vdd 0 dc {vdd}
* the loop below steps the code
.param code=0
.include $ROOT/benches/trim_pins.inc
Ven en_src 0 dc {vdd}
Xbuf en en_src vdd 0 sg13g2_buf_1
Xcontrol vdd 0 en trim0 trim1 trim2 enable enable_b te0 te1 te2 clamp en_arm coupledecap_control
Xwake vdd 0 en_arm wake_b coupledecap_wake
Xbias vdd 0 enable enable_b wake_b inp inn tap nbias pbias rel_b rel coupledecap_bias
Xamplifier vdd 0 inp inn drive nbias enable te0 te1 te2 coupledecap_amplifier
Xdriver vdd 0 drive out pbias enable enable_b rel_b rel te0 te1 te2 fold sink coupledecap_driver
Xload vdd 0 out clamp coupledecap_load
Cw_out out 0 120f
Cw_drive drive 0 15f
Cw_fold fold 0 10f

* LOOP BREAK
* DC closes through the inductor; the test signal enters the sink's gate through the capacitor
Lbreak fold sink 1k
Cinject sink inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code_text 0 1 2 3 4 5 6 7
  alterparam code=$code_text
  reset
  ac dec 40 100k 20g
  let loop = -v(fold)/v(sink)
  wrdata loop_$code_text loop
end
.endc
.end
