.subckt coupledecap VDD VSS EN TRIM0 TRIM1 TRIM2

* BLOCKS
* SPICE names are case-blind, so the buffered enable is 'enable', apart from the pin EN
Xcontrol VDD VSS EN TRIM0 TRIM1 TRIM2 enable enable_b te0 te1 te2 clamp en_arm coupledecap_control
Xbias VDD VSS enable enable_b wake_b inp inn tap nbias pbias rel_b rel coupledecap_bias
Xcore VDD VSS inp inn nbias pbias enable enable_b te0 te1 te2 clamp wake_b en_arm rel_b rel coupledecap_core

* ESTIMATED WIRE LOADS
* the undrawn part of the nets between the bias cell and the core; out, drive and fold lie inside the core
Cw_inp inp VSS 8f
Cw_inn inn VSS 8f
Cw_tap tap VSS 15f
Cw_nbias nbias VSS 20f
Cw_pbias pbias VDD 20f
.ends coupledecap
