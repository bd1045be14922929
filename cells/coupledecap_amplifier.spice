.subckt coupledecap_amplifier VDD VSS inp inn drive nbias en te0 te1 te2

* PAIR
* gm/Id near 12 at 0.33 mA a side; L=0.13u keeps the gate load small against the coupling capacitors
XM1 drive inp tail VSS sg13_lv_nmos w=30u l=0.13u ng=6
XM2 dummy inn tail VSS sg13_lv_nmos w=30u l=0.13u ng=6

* LOADS
* about 950 ohm, a 0.35 V drop; the follower is AC-coupled, so drive's level only has to keep the pair saturated
XRL1 VDD drive VSS rppd w=2u l=6u
XRL2 VDD dummy VSS rppd w=2u l=6u
* sets the drive pole, the designed lag; to VDD so that the load resistors' unit feedthrough stays
XCD drive VDD cap_cmim w=8u l=8u

* TAIL
* unit w=5.5u l=0.3u: 55 uA at the bias cell's 10 uA/um, gm/Id near 11, saturated at 0.2 V
* nbias follows VDD above about 0.2 MHz, which adds g_mt R_L / 2 to the gain
XT0 base0 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT1 base0 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT2 base0 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT3 base0 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT4 base1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT5 base1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT6 base1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT7 base1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT8 seg0 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT9 seg1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT10 seg1 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT11 seg2 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT12 seg2 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT13 seg2 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u
XT14 seg2 nbias VSS VSS sg13_lv_nmos w=5.5u l=0.3u

* TAIL SWITCHES
* series switches, 4 um for each unit, with their gates at the rail
XS0 tail en base0 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XS1 tail en base1 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XS2 tail te0 seg0 VSS sg13_lv_nmos w=4u l=0.13u
XS3 tail te1 seg1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS4 tail te2 seg2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
.ends coupledecap_amplifier
