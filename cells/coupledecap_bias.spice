.subckt coupledecap_bias VDD VSS en en_b wake_b inp inn tap nbias pbias

* WAKE TIMING
XMwp wake wake_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; light load on the wake_b pin, fast edge into the switch gates
XMwn wake wake_b VSS VSS sg13_lv_nmos w=2u l=0.13u ; pair of XMwp
XMbp wake_b_local wake VDD VDD sg13_lv_pmos w=4u l=0.13u ; local wake_b, opens the PMOS switches one stage after wake
XMbn wake_b_local wake VSS VSS sg13_lv_nmos w=2u l=0.13u ; pair of XMbp
XMlp wake_late wake_b_local VDD VDD sg13_lv_pmos w=4u l=0.13u ; opens replica gates and wake footer after the output switches
XMln wake_late wake_b_local VSS VSS sg13_lv_nmos w=2u l=0.13u ; pair of XMlp
XMhp wake_b_late wake_late VDD VDD sg13_lv_pmos w=8u l=0.13u ; drives the 120u header gate
XMhn wake_b_late wake_late VSS VSS sg13_lv_nmos w=4u l=0.13u ; pair of XMhp

* KICK TIMING
XMdp kick_delay wake VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; resets the delay node quickly when wake falls
XMdn kick_delay wake VSS VSS sg13_lv_nmos w=0.3u l=1u ; weak pull-down sets the kick length, about 0.5 ns at typical
XMdc VSS kick_delay VSS VSS sg13_lv_nmos w=0.8u l=1u ; gate load on the delay node, trims the kick length
XMap1 kick_b wake VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; NAND pull-up, only holds kick_b high
XMap2 kick_b kick_delay VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; NAND pull-up, only holds kick_b high
XMan1 kick_b wake kick_stack VSS sg13_lv_nmos w=1u l=0.13u ; two-high stack, sharp kick_b fall
XMan2 kick_stack kick_delay VSS VSS sg13_lv_nmos w=1u l=0.13u ; two-high stack, sharp kick_b fall
XMip kick kick_b VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives the five kick gates
XMin kick kick_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pair of XMip

* CONSTANT-GM CELL
XMn1 cell_n cell_n VSS VSS sg13_lv_nmos w=1u l=0.13u ; diode, short channel keeps the cell nodes light so the loop settles inside the wake
XMn2 cell_p cell_n cell_s VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; four units of XMn1 (K = 4)
XRs cell_s VSS VSS rppd w=0.5u l=15u ; about 8 kohm, 11 uA per branch at typical
XMp1 cell_n cell_p VDD VDD sg13_lv_pmos w=1u l=0.13u ; 1:1 mirror, same unit as the output mirrors
XMp2 cell_p cell_p VDD VDD sg13_lv_pmos w=1u l=0.13u ; diode of the 1:1 mirror
XMcn cell_n en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds the cell off while en is low
XMcp cell_p en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds the cell off while en is low

* START-UP
XMk1 cell_p kick cell_n VSS sg13_lv_nmos w=2u l=0.13u ; shorts the cell nodes during the kick, both land near their operating point
XMk2 cell_p kick VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls cell_p lower during the kick, slow corners would land below the operating current
XMs cell_p start cell_n VSS sg13_lv_nmos w=1u l=0.13u ; static start-up path, conducts while start is high
XMsd start cell_n VSS VSS sg13_lv_nmos w=1u l=0.13u ; detector, holds start near VSS against XMsw once the cell runs
XMse start_feed en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; feeds the pull-up only while en is high
XMsw start VSS start_feed VDD sg13_lv_pmos w=0.15u l=8u ; weak pull-up, under 1 uA
XMsx start en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds start low while en is low

* FAST NBIAS NODE
XMon nfast cell_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ; four units of XMp2, about 47 uA and 0.5 mS at typical
XMnd nfast nfast VSS VSS sg13_lv_nmos w=4u l=0.3u ng=4 ; four 1u/0.3u units, each at the nbias unit current
XMnx nfast en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls the fast node to VSS while en is low
XMnk nfast kick_b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; kick charge, takes the fast node most of the way in the kick

* TAIL LINE WAKE REPLICA
* eight copies of the fast node's stage charge the tail line's capacitor in the pulse
XMrgn1 replica_p_gate wake_late cell_p VSS sg13_lv_nmos w=1.5u l=0.13u ; follows cell_p at slow_cold, opening step under 0.6 %
XMrgp1 replica_p_gate wake_b_local cell_p VDD sg13_lv_pmos w=1.5u l=0.13u ; pair of XMrgn1, its opening charge cancels most of it
XMrgk1 replica_p_gate kick cell_p VSS sg13_lv_nmos w=2u l=0.13u ; charges the replica gate during the kick
XMrgx1 replica_p_gate wake_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; holds the replica off outside the wake
XMrn nbias_replica replica_p_gate VDD VDD sg13_lv_pmos w=32u l=0.13u ng=32 ; eight copies of XMon, about 0.38 mA for the pulse
XMrnd nbias_replica nbias_replica VSS VSS sg13_lv_nmos w=32u l=0.3u ng=32 ; eight copies of XMnd, the replica sits at the fast node's voltage
XMrcn1 nbias_replica wake nbias VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; opens first, NMOS and PMOS opening charges nearly cancel
XMrcp1 nbias_replica wake_b_local nbias VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; pair of XMrcn1

* TAIL LINE
* The tail's gates follow VDD above about 0.2 MHz, which adds g_mt R_L / 2 to the gain. The line is
* fed from the fast node through a weak gate; a strong switch joins the two during the wake pulse.
XCt VDD nbias VDD VDD sg13_lv_pmos w=24u l=8u ng=3 ; about 2 pF in inversion, against 0.23 pF of tail gates
XMtw nbias en nfast VSS sg13_lv_nmos w=0.15u l=7u ; about 0.5 Mohm, far under 30 MHz with XCt
XMts nbias wake nfast VSS sg13_lv_nmos w=4u l=0.13u ; strong switch for the pulse
XMtx nbias en_b VSS VSS sg13_lv_nmos w=0.15u l=6u ; holds the tail line at VSS while en is low; weak, so the tail capacitor does not damp the disabled grid

* PBIAS OUTPUT
XMop pbias cell_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; four units of XMn1, about 41 uA at typical
XMpd pbias pbias VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2 ; two 1u/0.3u units, each at the pbias unit current
XMpx pbias en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; pulls pbias to VDD while en is low
XMpk pbias kick VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; kick charge, takes pbias most of the way in the kick

* PBIAS WAKE REPLICA
XMrgn2 replica_n_gate wake_late cell_n VSS sg13_lv_nmos w=1.5u l=0.13u ; follows cell_n at slow_cold, opening step under 0.6 %
XMrgp2 replica_n_gate wake_b_local cell_n VDD sg13_lv_pmos w=1.5u l=0.13u ; pair of XMrgn2, its opening charge cancels most of it
XMrgk2 replica_n_gate kick cell_n VSS sg13_lv_nmos w=2u l=0.13u ; charges the replica gate during the kick
XMrgx2 replica_n_gate wake_b_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds the replica off outside the wake
XMrp pbias_replica replica_n_gate VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; copy of XMop, doubles the pbias drive during the wake
XMrpd pbias_replica pbias_replica VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2 ; copy of XMpd, replica node sits at the pbias voltage
XMrcn2 pbias_replica wake pbias VSS sg13_lv_nmos w=2u l=0.13u ; opens first, 2u NMOS and 4u PMOS opening charges nearly cancel
XMrcp2 pbias_replica wake_b_local pbias VDD sg13_lv_pmos w=4u l=0.13u ; pair of XMrcn2

* TAP DIVIDER
XRt1 VDD top1 VSS rppd w=0.5u l=9u ; ten equal 4.7 kohm units, 3 over 7, about 25 uA
XRt2 top1 top2 VSS rppd w=0.5u l=9u ; divider unit
XRt3 top2 tap VSS rppd w=0.5u l=9u ; divider unit
XRb1 tap bottom1 VSS rppd w=0.5u l=9u ; divider unit
XRb2 bottom1 bottom2 VSS rppd w=0.5u l=9u ; divider unit
XRb3 bottom2 bottom3 VSS rppd w=0.5u l=9u ; divider unit
XRb4 bottom3 bottom4 VSS rppd w=0.5u l=9u ; divider unit
XRb5 bottom4 bottom5 VSS rppd w=0.5u l=9u ; divider unit
XRb6 bottom5 bottom6 VSS rppd w=0.5u l=9u ; divider unit
XRb7 bottom6 foot VSS rppd w=0.5u l=9u ; divider unit
XMft foot en VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; 0.2 % of the lower arm, its spread moves the tap by well under 1 mV

* WAKE DIVIDER
XMwh wake_top wake_b_late VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 ; about 18 ohm, 6 % of the upper arm, near the footer share so the ratio holds over corners
XRw1 wake_top wake_t1 VSS rppd w=5u l=1.46u ; ten equal 89 ohm units, 3 over 7, 200 ohm Thevenin with the switches
XRw2 wake_t1 wake_t2 VSS rppd w=5u l=1.46u ; divider unit
XRw3 wake_t2 tap_wake VSS rppd w=5u l=1.46u ; divider unit
XRw4 tap_wake wake_b1 VSS rppd w=5u l=1.46u ; divider unit
XRw5 wake_b1 wake_b2 VSS rppd w=5u l=1.46u ; divider unit
XRw6 wake_b2 wake_b3 VSS rppd w=5u l=1.46u ; divider unit
XRw7 wake_b3 wake_b4 VSS rppd w=5u l=1.46u ; divider unit
XRw8 wake_b4 wake_b5 VSS rppd w=5u l=1.46u ; divider unit
XRw9 wake_b5 wake_b6 VSS rppd w=5u l=1.46u ; divider unit
XRw10 wake_b6 wake_foot VSS rppd w=5u l=1.46u ; divider unit
XMwf wake_foot wake_late VSS VSS sg13_lv_nmos w=21u l=0.13u ng=4 ; about 31 ohm, sets the wake tap about 4 mV under the main tap at typical, against the charge the switches release
XMwk tap_wake wake VDD VDD sg13_lv_pmos w=1u l=0.13u ; parks tap_wake at VDD outside the wake

* INPUT INP
XCp inp VDD cap_cmim w=29u l=29u ; 1.27 pF, top plate on inp; a MOS capacitor sits in depletion with 0.36 V across it
XMtp1 inp VSS tap VDD sg13_lv_pmos w=0.5u l=2.5u ; always on, about 100 kohm, input corner near 1.3 MHz at typical
XMtn1 inp VDD tap VSS sg13_lv_nmos w=0.5u l=2.5u ; pair of XMtp1, conducts only at the fast corner
XMsp1 inp wake_b_local tap_wake VDD sg13_lv_pmos w=24u l=0.13u ng=6 ; about 180 ohm at typical and 350 ohm at slow_cold, inputs settle inside a 5 ns pulse
XMqp1 inp wake_late inp VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; half-size dummy, turns on after XMsp1 opens and takes back its charge
XMsn1 inp wake tap_wake VSS sg13_lv_nmos w=4u l=0.13u ; conducts little near 0.7 VDD, a larger one only adds charge
XMqn1 inp wake_b_local inp VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; half-size dummy of XMsn1

* INPUT INN
XCn VSS inn VSS VSS sg13_lv_nmos w=48u l=2u ng=8 ; inversion, 1.17 pF; 2u fingers keep the channel resistance low at 500 MHz
XMtp2 inn VSS tap VDD sg13_lv_pmos w=0.5u l=2.5u ; as XMtp1
XMtn2 inn VDD tap VSS sg13_lv_nmos w=0.5u l=2.5u ; as XMtn1
XMsp2 inn wake_b_local tap_wake VDD sg13_lv_pmos w=24u l=0.13u ng=6 ; as XMsp1
XMqp2 inn wake_late inn VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; as XMqp1
XMsn2 inn wake tap_wake VSS sg13_lv_nmos w=4u l=0.13u ; as XMsn1
XMqn2 inn wake_b_local inn VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as XMqn1

.ends
