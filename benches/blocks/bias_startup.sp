CoupleDecap bias block start-up on a supply ramp
.include ../../cells/coupledecap_bias.spice

.param tramp=1m

* SUPPLY AND ENABLE FOLLOW THE RAMP
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en_src 0 pwl(0 0 {tramp} {vdd})
Xebuf en_pin en_src vdd 0 sg13g2_buf_1
Xen en en_pin vdd 0 sg13g2_buf_1
Xenb en_b en_pin vdd 0 sg13g2_inv_1

* BLOCK UNDER TEST, NO WAKE PULSE
Xbias vdd 0 en en_b vdd inp inn tap nbias pbias rel_b rel coupledecap_bias

* LOADS
Etail tail 0 vdd 0 0.29
XLn tail nbias 0 0 sg13_lv_nmos w=82.5u l=0.3u ng=15
Edrv drv 0 vdd 0 0.5
XLp drv pbias vdd vdd sg13_lv_pmos w=109.5u l=0.3u ng=15
XLr drv pbias vdd vdd sg13_lv_pmos w=26u l=0.3u ng=26
Epd pd 0 vdd 0 0.58
Eps ps 0 vdd 0 0.29
XGp pd inp ps 0 sg13_lv_nmos w=30u l=0.13u ng=6
XGn pd inn ps 0 sg13_lv_nmos w=30u l=0.13u ng=6

.control
set num_threads=1
save v(vdd) v(nbias) v(pbias) v(xbias.nfast)

* 1 MS RAMP
tran 100n 1.1m 0 1u
let nb_fin = v(nbias)[length(v(nbias))-1]
let vsup = v(vdd)[length(v(vdd))-1]
let pb_fin = v(pbias)[length(v(pbias))-1]
let nb_bad = abs(v(nbias) - nb_fin) gt 0.02*nb_fin
let pb_bad = abs(v(pbias) - pb_fin) gt 0.02*(vsup - pb_fin)
let nf_fin = v(xbias.nfast)[length(v(xbias.nfast))-1]
let nf_bad = abs(v(xbias.nfast) - nf_fin) gt 0.02*nf_fin
let nb_slow = vecmax(time*nb_bad)*1e6
let pb_slow = vecmax(time*pb_bad)*1e6
let nf_slow = vecmax(time*nf_bad)*1e6
if nf_fin lt 0.2
  let nf_slow = 99999
end
if nb_fin lt 0.2
  let nb_slow = 99999
end
if vsup - pb_fin lt 0.2
  let pb_slow = 99999
end
echo "nbias_ramp_1ms_v = $&nb_fin"
echo "nfast_settle_1ms_us = $&nf_slow"
echo "nbias_settle_1ms_us = $&nb_slow"
echo "pbias_settle_1ms_us = $&pb_slow"

* 1 US RAMP
alterparam tramp=1u
reset
tran 1n 3u 0 2n
let nb_fin = v(nbias)[length(v(nbias))-1]
let vsup = v(vdd)[length(v(vdd))-1]
let pb_fin = v(pbias)[length(v(pbias))-1]
let nb_bad = abs(v(nbias) - nb_fin) gt 0.02*nb_fin
let pb_bad = abs(v(pbias) - pb_fin) gt 0.02*(vsup - pb_fin)
let nf_fin = v(xbias.nfast)[length(v(xbias.nfast))-1]
let nf_bad = abs(v(xbias.nfast) - nf_fin) gt 0.02*nf_fin
let nb_fast = vecmax(time*nb_bad)*1e6
let pb_fast = vecmax(time*pb_bad)*1e6
let nf_fast = vecmax(time*nf_bad)*1e6
if nf_fin lt 0.2
  let nf_fast = 99999
end
if nb_fin lt 0.2
  let nb_fast = 99999
end
if vsup - pb_fin lt 0.2
  let pb_fast = 99999
end
echo "nbias_ramp_1us_v = $&nb_fin"
echo "nfast_settle_1us_us = $&nf_fast"
echo "nbias_settle_1us_us = $&nb_fast"
echo "pbias_settle_1us_us = $&pb_fast"
.endc
.end
