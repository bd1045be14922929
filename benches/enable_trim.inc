* the trim search sets the code before each measurement
.param code=0
.include trim_pins.inc

* ENABLE
* EN rises at ten and falls ton later, through the kit's buffer
.csparam corner_vdd={vdd}
.csparam bench_ten={ten}
* the DC value serves operating points of AC runs, the PWL the transients
Ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd} {ten+ton} {vdd} {ten+ton+100p} 0)
Xbuf en en_src vdd 0 sg13g2_buf_1
