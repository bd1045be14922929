CoupleDecap bias block bench
.include ../../cells/coupledecap_bias.spice
.include ../../cells/coupledecap_wake.spice

.param ten=5n tshort=5n en0=0

* SUPPLIES
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Vblk vdd vddb 0

* ENABLE AND WAKE
* The macro's own wake cell makes wake_b, so the pulse has its real length at each corner.
Ven en_src 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
Xebuf en_pin en_src vdd vss sg13g2_buf_1
Xen en en_pin vdd vss sg13g2_buf_1
Xenb en_b en_pin vdd vss sg13g2_inv_1
Xwake vdd vss en wake_b coupledecap_wake

* BLOCK UNDER TEST
Xbias vddb vss en en_b wake_b inp inn tap nbias pbias rel_b rel coupledecap_bias

* LOADS
* 15 tail units on nbias; on pbias 15 driver source units and the driver's 26 replica units
Vtail tail 0 0.35
XLn tail nbias vss vss sg13_lv_nmos w=82.5u l=0.3u ng=15
Vdrv drv 0 0.6
XLp drv pbias vdd vdd sg13_lv_pmos w=109.5u l=0.3u ng=15
XLr drv pbias vdd vdd sg13_lv_pmos w=26u l=0.3u ng=26
Vpd pd 0 0.7
Vps ps 0 0.35
XGp pd inp ps vss sg13_lv_nmos w=30u l=0.13u ng=6
XGn pd inn ps vss sg13_lv_nmos w=30u l=0.13u ng=6
Cwn nbias vss 20f
Cwp pbias vdd 20f
Cwi inp vss 8f
Cwj inn vss 8f
Cwt tap vss 15f
Iinp 0 inp dc 0 ac 0
Iinn 0 inn dc 0 ac 0

* UNIT PROBES
* Probes draw no mismatch of their own. The NMOS drains sit at 0.35 V, the PMOS drain 0.6 V under VDD.
Vprn prn 0 0.35
XPn prn nbias vss vss sg13_lv_nmos w=1u l=0.3u mm_ok=0
Vprf prf 0 0.35
XPf prf xbias.nfast vss vss sg13_lv_nmos w=1u l=0.3u mm_ok=0
Eprp prp 0 vdd 0 1
Vprp prp prp2 0.6
XPp prp2 pbias vdd vdd sg13_lv_pmos w=1u l=0.3u mm_ok=0

* SHORTEST PULSE COPY
* A second block gets a 5 ns wake pulse, the shortest one, for the input errors.
Vw2 w2_src 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0 {ten+tshort} 0 {ten+tshort+100p} {vdd})
Xw2a w2a w2_src vdd vss sg13g2_buf_1
Xw2b wake_b2 w2a vdd vss sg13g2_buf_1
Xen2 en2 en_pin vdd vss sg13g2_buf_1
Xenb2 en_b2 en_pin vdd vss sg13g2_inv_1
Xshort vdd vss en2 en_b2 wake_b2 inp2 inn2 tap2 nbias2 pbias2 rel_b2 rel2 coupledecap_bias
XLn2 tail nbias2 vss vss sg13_lv_nmos w=82.5u l=0.3u ng=15
XLp2 drv pbias2 vdd vdd sg13_lv_pmos w=109.5u l=0.3u ng=15
XLr2 drv pbias2 vdd vdd sg13_lv_pmos w=26u l=0.3u ng=26
XGp2 pd inp2 ps vss sg13_lv_nmos w=30u l=0.13u ng=6
XGn2 pd inn2 ps vss sg13_lv_nmos w=30u l=0.13u ng=6
Cwn2 nbias2 vss 20f
Cwp2 pbias2 vdd 20f
Cwi2 inp2 vss 8f
Cwj2 inn2 vss 8f
Cwt2 tap2 vss 15f

.options method=gear reltol=1e-4
.control
set num_threads=1

* TRANSIENT
save v(vdd) v(en_pin) v(wake_b) v(nbias) v(pbias) v(xbias.nfast) v(inp) v(inn) v(tap)
save v(wake_b2) v(inp2) v(inn2) v(tap2) i(vblk) i(vprn) i(vprf) i(vprp)
tran 20p 80n
let vsup = v(vdd)[0]
let half = vsup/2
meas tran t_en when v(en_pin)=$&half rise=1
meas tran t_wf when v(wake_b)=$&half fall=1
meas tran t_wr when v(wake_b)=$&half rise=1
meas tran t_w2r when v(wake_b2)=$&half rise=1
meas tran nf_fin find v(xbias.nfast) at=75n
meas tran nb_fin find v(nbias) at=75n
meas tran pb_fin find v(pbias) at=75n
meas tran tap_fin find v(tap) at=75n
meas tran tap2_fin find v(tap2) at=75n
meas tran i_off avg i(vblk) from=1n to=4n ; before EN rises
meas tran i_on avg i(vblk) from=60n to=75n

* SETTLING
* The band is 2 % of nfast and 2 % of VDD - pbias. The tail line ends at the fast node's voltage, since
* the weak gate carries no current, so it is judged against nfast too. A cell that never started reads 999.
let nf_bad = (abs(v(xbias.nfast) - nf_fin) gt 0.02*nf_fin)
let nb_bad = (abs(v(nbias) - nf_fin) gt 0.02*nf_fin)
let pb_bad = (abs(v(pbias) - pb_fin) gt 0.02*(vsup - pb_fin))
let nf_settle = (vecmax(time*nf_bad) - t_en)*1e9
let nb_settle = (vecmax(time*nb_bad) - t_en)*1e9
let pb_settle = (vecmax(time*pb_bad) - t_en)*1e9
if nf_fin lt 0.2
  let nf_settle = 999
  let nb_settle = 999
end
if vsup - pb_fin lt 0.2
  let pb_settle = 999
end
let nb_offset = (nb_fin/nf_fin - 1)*100

* INPUT ERRORS 1 NS AFTER THE SHORT PULSE
let t_sample = t_w2r + 1n
meas tran inp_end find v(inp2) at=$&t_sample
meas tran inn_end find v(inn2) at=$&t_sample
let cm_err = abs((inp_end + inn_end)/2 - tap2_fin)*1e3
let dm_err = abs(inp_end - inn_end)*1e3

let pulse = (t_wr - t_wf)*1e9
let ratio = tap_fin/vsup
let idd_on = i_on*1e6
let idd_off = i_off*1e6
echo "nfast_v = $&nf_fin"
echo "nbias_v = $&nb_fin"
echo "pbias_v = $&pb_fin"
echo "nfast_settle_ns = $&nf_settle"
echo "nbias_settle_ns = $&nb_settle"
echo "pbias_settle_ns = $&pb_settle"
echo "nbias_offset_pct = $&nb_offset"
echo "wake_pulse_ns = $&pulse"
echo "tap_v = $&tap_fin"
echo "tap_ratio = $&ratio"
echo "inputs_cm_mv = $&cm_err"
echo "inputs_dm_mv = $&dm_err"
echo "idd_enabled_ua = $&idd_on"
echo "idd_disabled_ua = $&idd_off"

* ENABLED OPERATING POINT
set vsup_text = "$&vsup"
alterparam en0=1
reset
op
let nfast_ua = -i(vprf)*1e6
let nbias_ua = -i(vprn)*1e6
let pbias_ua = -i(vprp)*1e6
let nf_dc = v(xbias.nfast)
echo "nfast_unit_ua = $&nfast_ua"
echo "nbias_unit_ua = $&nbias_ua"
echo "pbias_unit_ua = $&pbias_ua"
echo "nfast_dc_v = $&nf_dc"
set nf_nom = "$&nfast_ua"
set pb_nom = "$&pbias_ua"

* SUPPLY SENSITIVITY
* Unit currents at VDD - 10 % and + 10 %, as a change in percent of the nominal current.
let vlow = $vsup_text*0.9
alter vdd dc = $&vlow
op
let nf_low = -i(vprf)*1e6
let pb_low = -i(vprp)*1e6
set nf_low_text = "$&nf_low"
set pb_low_text = "$&pb_low"
let vhigh = $vsup_text*1.1
alter vdd dc = $&vhigh
op
let nf_supply = (-i(vprf)*1e6 - $nf_low_text)/$nf_nom*100
let pb_supply = (-i(vprp)*1e6 - $pb_low_text)/$pb_nom*100
echo "nfast_supply_pct = $&nf_supply"
echo "pbias_supply_pct = $&pb_supply"
alter vdd dc = $vsup_text
op

* COUPLING RATIO
alter @vdd[acmag]=1
ac lin 1 30meg 30meg
let k_inp = mag(v(inp))/mag(v(vdd))
echo "k_inp = $&k_inp"
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 30meg 30meg
let k_inn = mag(v(inn))/mag(v(vss))
echo "k_inn = $&k_inn"

* INPUT CORNER
* A test current into each input sees the weak switch against the input capacitance.
alter @vss[acmag]=0
alter @iinp[acmag]=1
ac dec 40 10k 100meg
let thr = mag(v(inp))[0]/sqrt(2)
meas ac fc_inp when vm(inp)=$&thr fall=1
let hp_inp = fc_inp/1e6
echo "hp_inp_mhz = $&hp_inp"
alter @iinp[acmag]=0
alter @iinn[acmag]=1
ac dec 40 10k 100meg
let thr = mag(v(inn))[0]/sqrt(2)
meas ac fc_inn when vm(inn)=$&thr fall=1
let hp_inn = fc_inn/1e6
echo "hp_inn_mhz = $&hp_inn"
.endc
.end
