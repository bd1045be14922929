CoupleDecap grid resonance, enabled against disabled
.include $ROOT/cells/coupledecap.spice

.param ten=5n ton=1
.include $ROOT/benches/enable_trim.inc

* GRID WITH THE ENABLED MACRO
* one segment: 100 pF fed through 0.4 ohm and 10 nH from an ideal supply
Vgrid1 src1 0 dc {vdd}
Rgrid1 src1 mid1 0.4
Lgrid1 mid1 vdd 10n
Cgrid1 vdd 0 100p
Iinj1 0 vdd dc 0 ac 1
Vidd vdd pin1 0
Xdut pin1 0 en trim0 trim1 trim2 coupledecap

* GRID WITH THE DISABLED MACRO
Vgrid2 src2 0 dc {vdd}
Rgrid2 src2 mid2 0.4
Lgrid2 mid2 grid2 10n
Cgrid2 grid2 0 100p
Iinj2 0 grid2 dc 0 ac 1
Xoff grid2 0 0 grid2 grid2 grid2 coupledecap

.control
set num_threads=1
.include $ROOT/benches/trim_search.inc

ac dec 400 60meg 300meg
let z_on = vm(vdd)
let z_off = vm(grid2)
meas ac peak_enabled_ohm max z_on
meas ac peak_disabled_ohm max z_off
let reduction = 20*log10(peak_disabled_ohm/peak_enabled_ohm)
set reduction_text = "$&reduction"
echo "peak_reduction_db = $reduction_text"
.endc
.end
