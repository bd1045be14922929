Grid segment with a 20 pF decap under a 4 mA step, decap current through an ammeter
vsup source 0 dc 1.2
rgrid source middle 0.4
lgrid middle node 10n
cgrid node 0 100p
vmacro node pin 0
cdecap pin tie 20p
rdecap tie 0 5
istep node 0 pwl(0 0 150n 0 151n 4m)
.control
set num_threads=1
tran 100p 220n
let delivered = -i(vmacro)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata grid_decap_step.txt v(node) delivered
.endc
.end
