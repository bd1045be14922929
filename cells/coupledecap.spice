.subckt coupledecap VDD VSS EN TRIM0 TRIM1 TRIM2

* BLOCKS
* SPICE names are case-blind, so the buffered enable is 'enable', apart from the pin EN
Xcontrol VDD VSS EN TRIM0 TRIM1 TRIM2 enable enable_b te0 te1 te2 clamp coupledecap_control
Xwake VDD VSS enable wake_b coupledecap_wake
Xbias VDD VSS enable enable_b wake_b inp inn tap nbias pbias coupledecap_bias
Xamplifier VDD VSS inp inn drive nbias enable te0 te1 te2 coupledecap_amplifier
Xdriver VDD VSS drive out pbias enable enable_b wake_b te0 te1 te2 fold fold coupledecap_driver
Xload VDD VSS out clamp coupledecap_load

* ESTIMATED WIRE LOADS
* pre-layout estimates, removed once the core is drawn and extracted
Cw_out out VSS 120f
Cw_drive drive VSS 15f
Cw_inp inp VSS 8f
Cw_inn inn VSS 8f
Cw_tap tap VSS 15f
Cw_nbias nbias VSS 20f
Cw_pbias pbias VDD 20f
Cw_fold fold VSS 10f
.ends coupledecap
