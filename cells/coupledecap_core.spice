.include coupledecap_wake.spice
.include coupledecap_amplifier.spice
.include coupledecap_driver.spice
.include coupledecap_load.spice

.subckt coupledecap_core VDD VSS inp inn nbias pbias enable enable_b te0 te1 te2 clamp wake_b en_arm rel_b rel

* DRAWN CORE
* the driver's fold and sink ports are one net here; the driver bench alone breaks them apart
Xwake VDD VSS en_arm wake_b coupledecap_wake
Xamplifier VDD VSS inp inn drive nbias enable te0 te1 te2 coupledecap_amplifier
Xdriver VDD VSS drive out pbias enable enable_b rel_b rel te0 te1 te2 fold fold coupledecap_driver
Xload VDD VSS out clamp coupledecap_load
.ends coupledecap_core
