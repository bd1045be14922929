CoupleDecap grid resonance, enabled against disabled
.include $ROOT/cells/coupledecap.spice

.param ten=5n ton=1
.include $ROOT/benches/enable_trim.inc
.include $ROOT/benches/grid.inc

* GRID WITH THE ENABLED MACRO
Xgrid1 vdd grid_segment
Iinj1 0 vdd dc 0 ac 1
Vidd vdd pin1 0
Xdut pin1 0 en trim0 trim1 trim2 coupledecap

* GRID WITH THE DISABLED MACRO
Xgrid2 grid2 grid_segment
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
