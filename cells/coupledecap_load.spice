.subckt coupledecap_load VDD VSS out clamp

* LOAD ARRAY
* four units of 57.9 um square, 20.1 pF at 1.5 fF/um2
XC0 VDD out cap_cmim w=57.9u l=57.9u
XC1 VDD out cap_cmim w=57.9u l=57.9u
XC2 VDD out cap_cmim w=57.9u l=57.9u
XC3 VDD out cap_cmim w=57.9u l=57.9u

* GATING SWITCHES
* 1,100 um in all, under 1 ohm at the slow corner so the disabled grid still peaks near 200 ohm
XG0 out clamp VSS VSS sg13_lv_nmos w=275u l=0.13u ng=50
XG1 out clamp VSS VSS sg13_lv_nmos w=275u l=0.13u ng=50
XG2 out clamp VSS VSS sg13_lv_nmos w=275u l=0.13u ng=50
XG3 out clamp VSS VSS sg13_lv_nmos w=275u l=0.13u ng=50
.ends coupledecap_load
