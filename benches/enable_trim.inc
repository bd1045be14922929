* TRIM AND ENABLE
* b0..b2 are set by the trim search; EN rises at ten and falls ton later, through the kit's buffer
.param b0=0 b1=0 b2=0
.csparam corner_vdd={vdd}
.csparam bench_ten={ten}
Vtr0 trim0 0 {vdd*b0}
Vtr1 trim1 0 {vdd*b1}
Vtr2 trim2 0 {vdd*b2}
* the DC value serves operating points of AC runs, the PWL the transients
Ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd} {ten+ton} {vdd} {ten+ton+100p} 0)
Xbuf en en_src vdd 0 sg13g2_buf_1
