.subckt coupledecap_driver VDD VSS drive out pbias en en_b rel_b rel te0 te1 te2 fold sink

* LOCAL INVERTERS
XI0P te0_b te0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI0N te0_b te0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI1P te1_b te1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N te1_b te1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P te2_b te2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N te2_b te2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* the wake leg follows the release ramp rel_b, and its weak NMOS lets the leg go only near the ramp's
* top, once the switches on fgate are off; a leg let go earlier kicked wref and pbias through them
XIWP wake rel_b VDD VDD sg13_lv_pmos w=2u l=0.13u
XIWN wake rel_b VSS VSS sg13_lv_nmos w=0.15u l=1u
* the replica's wake leg lets go two stages after the follower's gate, so its switching edge
* cannot reach the gate through a switch that is still closing
XILP wake_b_late wake VDD VDD sg13_lv_pmos w=4u l=0.13u
XILN wake_b_late wake VSS VSS sg13_lv_nmos w=2u l=0.13u
XIMP wake_late wake_b_late VDD VDD sg13_lv_pmos w=2u l=0.13u
XIMN wake_late wake_b_late VSS VSS sg13_lv_nmos w=1u l=0.13u

* SOURCE SWITCHES
XSB0 base0 en_b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XSB1 base1 en_b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XSS0 seg0 te0_b VDD VDD sg13_lv_pmos w=6u l=0.13u
XSS1 seg1 te1_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XSS2 seg2 te2_b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4

* SOURCE
* unit w=7.3u l=0.3u: 146 uA at the bias cell's 20 uA/um, so 1.6 mA at code 3
XP0 fold pbias base0 VDD sg13_lv_pmos w=7.3u l=0.3u
XP1 fold pbias base0 VDD sg13_lv_pmos w=7.3u l=0.3u
XP2 fold pbias base0 VDD sg13_lv_pmos w=7.3u l=0.3u
XP3 fold pbias base0 VDD sg13_lv_pmos w=7.3u l=0.3u
XP4 fold pbias base1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP5 fold pbias base1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP6 fold pbias base1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP7 fold pbias base1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP8 fold pbias seg0 VDD sg13_lv_pmos w=7.3u l=0.3u
XP9 fold pbias seg1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP10 fold pbias seg1 VDD sg13_lv_pmos w=7.3u l=0.3u
XP11 fold pbias seg2 VDD sg13_lv_pmos w=7.3u l=0.3u
XP12 fold pbias seg2 VDD sg13_lv_pmos w=7.3u l=0.3u
XP13 fold pbias seg2 VDD sg13_lv_pmos w=7.3u l=0.3u
XP14 fold pbias seg2 VDD sg13_lv_pmos w=7.3u l=0.3u

* FLIPPED FOLLOWER
* follower gm near 16 mS; its body effect caps A_f near 0.85
XMF fold fgate out VSS sg13_lv_nmos w=80u l=0.13u ng=16
* shunt sink, not segmented: its gate moves from 0.60 to 0.67 V over the eight codes, which the
* follower's drain has room for
XMS out sink VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* AC COUPLING
* 1 pF against the switches and the follower on fgate passes 0.93; the follower's level is then set
* from VSS, not from drive
XCC fgate drive cap_cmim w=25.8u l=25.8u

* FOLLOWER GATE BIAS
* replica at 1/80 of the follower's current at code 3, so out sits near the replica's I R drop at every
* supply (0.30 V at code 0 to 0.26 V at code 7, typical), since the replica is not trimmed
XPR rsrc pbias VDD VDD sg13_lv_pmos w=1u l=0.3u
XPRS fref en_b rsrc VDD sg13_lv_pmos w=1u l=0.13u
XTRP fref en_b rdiode VDD sg13_lv_pmos w=2u l=0.13u
XTRN fref en rdiode VSS sg13_lv_nmos w=1u l=0.13u
XMR rdiode rdiode vrep VSS sg13_lv_nmos w=1u l=0.13u
XRR vrep VSS VSS rppd w=0.5u l=24u
* wake leg: 25 copies of the replica, finger for finger, switches included, so its level matches to under 1 mV
* It holds its own node wref near 600 ohm for the pulse, and only the strong switch joins wref to fgate.
* Its switches throw 0.2 to 0.4 V onto wref as they open; on fref that kick reached fgate through the
* weak gate. The diode is cut off by its own switch, not at its foot, because a floating foot would pull
* charge out of wref after the pulse.
XPW wsrc pbias VDD VDD sg13_lv_pmos w=25u l=0.3u ng=25
XPWS wref wake_b_late wsrc VDD sg13_lv_pmos w=25u l=0.13u ng=25
XTWP wref wake_b_late wdiode VDD sg13_lv_pmos w=50u l=0.13u ng=25
XTWN wref wake_late wdiode VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMW wdiode wdiode vrepw VSS sg13_lv_nmos w=25u l=0.13u ng=25
* 25 resistor pieces as drawn; one 12.5u-wide resistor put the leg 3 to 5 mV above the replica
XRW0 vrepw VSS VSS rppd w=0.5u l=24u
XRW1 vrepw VSS VSS rppd w=0.5u l=24u
XRW2 vrepw VSS VSS rppd w=0.5u l=24u
XRW3 vrepw VSS VSS rppd w=0.5u l=24u
XRW4 vrepw VSS VSS rppd w=0.5u l=24u
XRW5 vrepw VSS VSS rppd w=0.5u l=24u
XRW6 vrepw VSS VSS rppd w=0.5u l=24u
XRW7 vrepw VSS VSS rppd w=0.5u l=24u
XRW8 vrepw VSS VSS rppd w=0.5u l=24u
XRW9 vrepw VSS VSS rppd w=0.5u l=24u
XRW10 vrepw VSS VSS rppd w=0.5u l=24u
XRW11 vrepw VSS VSS rppd w=0.5u l=24u
XRW12 vrepw VSS VSS rppd w=0.5u l=24u
XRW13 vrepw VSS VSS rppd w=0.5u l=24u
XRW14 vrepw VSS VSS rppd w=0.5u l=24u
XRW15 vrepw VSS VSS rppd w=0.5u l=24u
XRW16 vrepw VSS VSS rppd w=0.5u l=24u
XRW17 vrepw VSS VSS rppd w=0.5u l=24u
XRW18 vrepw VSS VSS rppd w=0.5u l=24u
XRW19 vrepw VSS VSS rppd w=0.5u l=24u
XRW20 vrepw VSS VSS rppd w=0.5u l=24u
XRW21 vrepw VSS VSS rppd w=0.5u l=24u
XRW22 vrepw VSS VSS rppd w=0.5u l=24u
XRW23 vrepw VSS VSS rppd w=0.5u l=24u
XRW24 vrepw VSS VSS rppd w=0.5u l=24u
* weak gate, about 15 kohm in series with the replica's 15 kohm: a corner near 5 MHz with the coupling capacitor,
* 4 degrees of lead at 150 MHz; a level error left by the pulse decays over about 30 ns. At l=0.6u (corner
* near 2 MHz) out sat 20 mV under its bias for tens of ns after the pulse, and the wake took 20.4 ns at ss, 1.08 V, 85 C
XMWK fgate VSS fref VDD sg13_lv_pmos w=0.3u l=0.13u
* strong switch for the pulse; the PMOS carries it at 1.08 V, where the NMOS barely conducts. Its gates
* take the bias cell's release ramps, so it closes at the pulse's start and opens over about 20 ns after it
XSWP fgate rel_b wref VDD sg13_lv_pmos w=16u l=0.13u ng=4
XSWN fgate rel wref VSS sg13_lv_nmos w=4u l=0.13u
* half-size dummies take back the channel charge that the switch releases
XDMP fgate rel fgate VDD sg13_lv_pmos w=8u l=0.13u ng=2
XDMN fgate rel_b fgate VSS sg13_lv_nmos w=2u l=0.13u

* DISABLED STATE
* fgate rests at VDD with drive, so the coupling capacitor has almost nothing to recharge on wake
XPU fgate en VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD fold en_b VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends coupledecap_driver
