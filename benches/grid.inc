* GRID SEGMENT
* one segment of the readout grid: 100 pF fed through 0.4 ohm and 10 nH from an ideal supply
.subckt grid_segment node
Vgrid source 0 dc {vdd}
Rgrid source middle 0.4
Lgrid middle node 10n
Cgrid node 0 100p
.ends grid_segment
