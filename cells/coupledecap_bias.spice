.subckt coupledecap_bias VDD VSS en en_b wake_b inp inn tap nbias pbias rel_b rel

* WAKE TIMING
* The wake divider's footer turns on first and pulls the inputs down from VDD, which draws nothing
* from the supply. The header follows about 1 ns later, with the inputs well on their way down, so the
* divider's supply current lands after the grid's first dip. The four timing nodes below carry MOS
* capacitors of their own, so that their wiring moves the ramps little.
XMwp wake wake_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; light load on the wake_b pin, fast edge into the switch gates
XMwn wake wake_b VSS VSS sg13_lv_nmos w=2u l=0.13u ; pair of XMwp
XMbp wake_b_local wake kick_supply VDD sg13_lv_pmos w=8u l=0.13u ; local wake_b, opens the PMOS switches one stage after wake; sized with XMcb for the edges it had without it; fed from the kick supply, so the gate charge that it moves at the end of the pulse does not come from the grid in one spike
XMbn wake_b_local wake VSS VSS sg13_lv_nmos w=4u l=0.13u ; pair of XMbp
XMcb VSS wake_b_local VSS VSS sg13_lv_nmos w=3u l=2u ; about 60 fF of its own, so 10 fF of wiring moves its edges by about 4 %; on VSS, since the node falls at the wake and then draws nothing from the supply
XMlp wake_late wake_b_local VDD VDD sg13_lv_pmos w=8u l=0.13u ; opens replica gates and wake footer after the output switches; sized with XMcl
XMln wake_late wake_b_local VSS VSS sg13_lv_nmos w=4u l=0.13u ; pair of XMlp
XMcl VDD wake_late VDD VDD sg13_lv_pmos w=3u l=2u ; about 60 fF of its own, so 10 fF of wiring moves its edges by about 6 %; on VDD, since the node rises at the wake
XMhp wake_b_late wake_late VDD VDD sg13_lv_pmos w=1u l=0.13u ; switches the leg off one stage after wake_late
XMhn wake_b_late wake_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pair of XMhp
XMfp foot_gate wake_b_local VDD VDD sg13_lv_pmos w=3.6u l=1u ; weak against XMcf, so the footer turns on over about 2 ns; scaled with XMcf to keep the ramp's midpoint at ff, 1.08 V, 85 C
XMfn foot_gate wake_b_local VSS VSS sg13_lv_nmos w=0.75u l=12u ; about 3 uA, so the footer's current fades over about 15 ns after the pulse, not as one step on the supply grid
XMgp head_gate foot_gate VDD VDD sg13_lv_pmos w=0.25u l=1u ; weak, so the header lets go only once the footer is nearly off
XMgn head_gate foot_gate VSS VSS sg13_lv_nmos w=0.5u l=0.35u ; weak against XMch, so the header turns on after the footer; longer held the enable step at ff, 1.32 V, 85 C lower but left the inputs short of the tap at ss MOS with bcs passives
XMcf VDD foot_gate VDD VDD sg13_lv_pmos w=4u l=3u ; about 120 fF of its own, so 10 fF of wiring moves the footer's ramp by about 7 %; on VDD, since the node rises at the wake
XMch VSS head_gate VSS VSS sg13_lv_nmos w=3u l=2u ; about 60 fF of its own beside the header's gate, so 10 fF of wiring moves its fall by about 4 %; on VSS, since the node falls at the wake

* HOLD ENABLE
* The holds on the cell, the mirror, the fast node and the tail line act once en has fallen, after the
* enable delay, not on en_b at once: an EN low shorter than the delay keeps the tail running, and from
* en_b the holds left the reference and the lines part of the way down when EN rose again.
XMop2 en_hold en VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; four small hold gates, edges not timed
XMon2 en_hold en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pair of XMop2

* FOLLOWER GATE RELEASE RAMPS
* The driver's switches on the follower's gate close at the pulse's start and open over about 20 ns after
* its end, so the gate is handed from the wake leg to the weak gate while the amplifier already runs. An
* abrupt release kept on the gate the level of the supply grid's ring at that instant, and out then sat
* 10 to 26 mV off its bias for tens of ns on the grid segment. rel_b rises under the PMOS switch, rel falls
* under the NMOS switch; each capacitor sits on the rail that its node rests on, so the fast edge at the
* pulse's start moves charge only around the cell.
XMqb rel_b wake VSS VSS sg13_lv_nmos w=2u l=0.13u ; takes rel_b low at the pulse's start
XRqb wake_b rel_b VSS rppd w=0.5u l=152u ; about 80 kohm, with XCqb a 20 ns time constant after the pulse
XCqb rel_b VSS cap_cmim w=12.9u l=12.9u ; 0.25 pF, small enough that both ramps' capacitors fit the strip beside the array
XMqa rel wake_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; takes rel high at the pulse's start
XRqa wake rel VSS rppd w=0.5u l=152u ; as XRqb
XCqa VDD rel cap_cmim w=12.9u l=12.9u ; as XCqb, on VDD

* KICK TIMING
XMdp kick_delay wake VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; resets the delay node quickly when wake falls
XMdn kick_delay wake VSS VSS sg13_lv_nmos w=0.3u l=1u ; weak pull-down sets the kick length, about 0.5 ns at typical
XMdc VSS kick_delay VSS VSS sg13_lv_nmos w=0.8u l=1u ; gate load on the delay node, trims the kick length
XMap1 kick_b wake VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; NAND pull-up, only holds kick_b high
XMap2 kick_b kick_delay VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; NAND pull-up, only holds kick_b high
XMan1 kick_b wake kick_stack VSS sg13_lv_nmos w=1u l=0.13u ; two-high stack, sharp kick_b fall
XMan2 kick_stack kick_delay VSS VSS sg13_lv_nmos w=1u l=0.13u ; two-high stack, sharp kick_b fall
XMip kick kick_b VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives the kick gates and the line kick driver
XMin kick kick_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pair of XMip

* KICK SUPPLY
* The kicks into diode-connected nodes draw their charge from a local capacitor, which the grid refills
* through XRk over about 8 ns, so the supply does not see their spike. XMrk stays on VDD, because most of
* its charge goes into XCt and back to VDD, and from the local capacitor it would return a spike instead.
* While disabled the feed is open and a small keeper holds the capacitor charged, since XRk and XCk in series
* take 0.47 mS at 145 MHz and would damp the disabled grid's peak from about 184 to 172 ohm at slow.
XMks kick_feed en_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; feed switch, small beside XRk
XRk kick_feed kick_supply VSS rppd w=0.5u l=4u ; about 2.1 kohm
XMkk kick_supply en VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; keeper, within 25 mV of VDD at ff and 85 C while disabled; off while enabled, so a kick's refill goes through XRk alone
XCk VSS kick_supply VSS VSS sg13_lv_nmos w=48u l=8u ng=6 ; about 4 pF in inversion

* REFERENCE CELL
* I = Vgs(XMn1)/XRs. The gate-source voltage and the rppd sheet resistance both rise about 10 % at ss
* and fall about 10 % at ff, so the current holds over process; it needs no constant-gm ratio.
XMn1 g x VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ; sense device, 11 uA at Vgs 0.32 V; 16 um2 keeps its offset near 1 mV, 0.3 % of Vgs
XMn2 cell_p g x VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; follower that forces Vgs(XMn1) on XRs; wide so it stays saturated with 0.1 V at slow_cold
XRs x VSS VSS rppd w=1u l=54u ; about 14.1 kohm, 22 uA in the reference branch, so typical trims to code 3
XMp2 cell_p cell_p VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; two 4u/0.5u mirror units at 11 uA; wide enough to leave XMn2 its headroom at 1.08 V
XMp1 g cell_p VDD VDD sg13_lv_pmos w=4u l=0.5u ; one unit, 11 uA into XMn1; its error reaches the current only through log(I) of XMn1
XCg g VSS cap_cmim w=7u l=7u ; 74 fF, phase margin 56 degrees at fast and 62 at typical, with the follower's gate load kept at the break
XMcg g en_hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds the follower off while en is low
XMcp cell_p en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds the mirror off while en is low

* NMOS REFERENCE
XMpc cell_n cell_p VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; four units, 44 uA, so the pbias mirror below is only 1:2
XMnn cell_n cell_n VSS VSS sg13_lv_nmos w=4u l=2u ng=4 ; four 1u/2u units; W/L of 0.5 gives 0.3 V overdrive, low gm/Id for matching
XMcn cell_n en_hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds cell_n low while en is low
XMkn cell_n kick_b kick_supply VDD sg13_lv_pmos w=1u l=0.13u ; kick charge, cell_n is slew-limited by the 44 uA otherwise

* START-UP
* start_b falls while en is high and cell_p sits near VDD, the zero-current state. It is also pulled low
* in the kick, and stays low until the cell's own current pulls cell_p down.
XMs g start_b VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives g high until the cell runs; the overshoot decays through XRs in parallel with XRw
XMsd start_b cell_p VDD VDD sg13_lv_pmos w=1u l=0.13u ; detector, holds start_b high once the cell carries current
XMse start_b en start_feed VSS sg13_lv_nmos w=0.3u l=0.13u ; feeds the weak pull-down only while en is high
XMsw start_feed VDD VSS VSS sg13_lv_nmos w=0.15u l=8u ; weak pull-down, under 1 uA, loses to XMsd once the cell runs
XMsx start_b en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds start_b high while en is low
XMsk start_b kick VSS VSS sg13_lv_nmos w=1u l=0.13u ; starts the cell at once on the wake

* FAST NBIAS NODE
XMon nfast cell_p VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; four units of XMp2, 44 uA
XMnd nfast nfast VSS VSS sg13_lv_nmos w=4u l=0.3u ng=4 ; four 1u/0.3u units, each at the nbias unit current
XMnx nfast en_hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls the fast node to VSS while en is low
XMnk nfast kick_b kick_supply VDD sg13_lv_pmos w=2u l=0.13u ; kick charge, takes the fast node most of the way in the kick

* CELL WAKE LEG
* During the wake an 8x copy of the reference branch joins the cell at g, x and cell_p, so the cell runs
* at 9x its current with the same density in every device. XRs in parallel with XRw discharges an
* overshoot on x in about 0.5 ns. At the end of the pulse the leg is split off before it is switched off.
XMw2 replica_p_gate wake_g wake_x VSS sg13_lv_nmos w=80u l=0.3u ng=16 ; eight copies of XMn2
XRw wake_x VSS VSS rppd w=8u l=54u ; XRs over 8, 180 uA in the pulse
XMwxn wake_x wake_late x VSS sg13_lv_nmos w=4u l=0.13u ; joins x to the leg, carries only the start-up imbalance
XMwxd x wake_b_local x VSS sg13_lv_nmos w=2u l=0.13u ; half-size dummy of XMwxn, takes back its charge on x when it opens
XMwgn wake_g wake_late g VSS sg13_lv_nmos w=2u l=0.13u ; joins the gate of XMw2 to g
XMwgp wake_g wake_b_local g VDD sg13_lv_pmos w=2u l=0.13u ; pair of XMwgn, opening charges nearly cancel
XMwgx wake_g wake_b_late VSS VSS sg13_lv_nmos w=0.15u l=6u ; weak, the leg's current fades over about 15 ns once it is split from the cell, so its 1 mA leaves the supply grid over two grid periods
XMrd replica_p_gate replica_p_gate VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 ; 16 units of XMp2 take the leg's current at the unit density

* TAIL LINE WAKE REPLICA
* Eight copies of the fast node's stage charge the tail line in the pulse. The NMOS units sense the line
* itself, so the switch carries no current once the line has settled. A diode-connected replica behind a
* mid-rail switch left the line 8 % short at slow_cold, where that switch barely conducts.
XMrgn1 replica_p_gate wake_late cell_p VSS sg13_lv_nmos w=3u l=0.13u ; joins the leg's mirror node to cell_p, carries only the mismatch between the two; 3u so the replica starts early at slow_cold; the replica gate gets no kick of its own, since one drew the replicas' current inside the grid's first dip at fast
XMrgp1 replica_p_gate wake_b_local cell_p VDD sg13_lv_pmos w=3u l=0.13u ; pair of XMrgn1
XMrgx1 replica_p_gate wake_late VDD VDD sg13_lv_pmos w=0.15u l=1u ; weak, so the replica's current follows the leg down after the pulse
XMrn nbias_replica replica_p_gate VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32 ; eight copies of XMon, 350 uA for the pulse
XMrnd nbias_replica nbias VSS VSS sg13_lv_nmos w=32u l=0.3u ng=32 ; eight copies of XMnd, gates on the line
XMrc nbias wake_b_local nbias_replica VDD sg13_lv_pmos w=16u l=0.13u ; nbias_replica rises toward VDD while the line charges, so a PMOS conducts well
XMrcn nbias wake nbias_replica VSS sg13_lv_nmos w=8u l=0.13u ; pair of XMrc, lets the replica pull the line down too when a short EN low left it charged
XMqrc nbias wake_b_local nbias VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; half-size dummy of XMrcn, takes back its channel charge when the line is let go
XMjp line_kick_b kick VDD VDD sg13_lv_pmos w=1u l=0.13u ; own driver for the line kick, so its gate load stays off kick_b
XMjn line_kick_b kick VSS VSS sg13_lv_nmos w=1u l=0.13u ; pair of XMjp
XMrk nbias_replica line_kick_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; kick charge for the line, through XMrc; 12u gave a 1.7 pC spike at fast

* TAIL LINE
* The tail's gates follow VDD above about 0.2 MHz, which adds g_mt R_L / 2 to the gain. The line is
* fed from the fast node through a weak gate, and the replica above charges it in the wake. No strong
* switch joins the line to the fast node, because its opening charge moved the fast node by 13 %.
XCt VDD nbias VDD VDD sg13_lv_pmos w=24u l=8u ng=3 ; about 2 pF in inversion, against 0.23 pF of tail gates
XMtw nbias en nfast VSS sg13_lv_nmos w=0.15u l=7u ; about 0.5 Mohm, far under 30 MHz with XCt
XMtx nbias en_hold VSS VSS sg13_lv_nmos w=0.15u l=6u ; holds the tail line at VSS while en is low; weak, so the tail capacitor does not damp the disabled grid

* PBIAS OUTPUT
XMop pbias cell_n VSS VSS sg13_lv_nmos w=8u l=2u ng=8 ; eight units of XMnn, 88 uA
XMpd pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.3u ng=4 ; four 1u/0.3u units, each at the pbias unit current
XMpx pbias en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; pulls pbias to VDD while en is low
* No kick on pbias. The wake replica below takes it down, and a kick here started the driver's source
* current inside the grid's first dip at fast.

* PBIAS WAKE REPLICA
* A copy of the NMOS reference and of the pbias stage runs from the leg's mirror node in the pulse and
* joins pbias, so pbias has twice the drive against the kick of the driver's source switches.
XMpcw replica_n_gate replica_p_gate VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; copy of XMpc
XMnnw replica_n_gate replica_n_gate VSS VSS sg13_lv_nmos w=4u l=2u ng=4 ; copy of XMnn
XMknw replica_n_gate line_kick_b kick_supply VDD sg13_lv_pmos w=1u l=0.13u ; as XMkn
XMrgx2 replica_n_gate wake_b_late VSS VSS sg13_lv_nmos w=0.15u l=1u ; weak as XMrgx1, holds the replica off outside the wake
XMrp pbias_replica replica_n_gate VSS VSS sg13_lv_nmos w=8u l=2u ng=8 ; copy of XMop
XMrpd pbias_replica pbias_replica VDD VDD sg13_lv_pmos w=4u l=0.3u ng=4 ; copy of XMpd, the replica node sits at the pbias voltage
XMrcn2 pbias_replica wake pbias VSS sg13_lv_nmos w=2u l=0.13u ; opens first, NMOS and PMOS opening charges nearly cancel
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
XMwh wake_top head_gate VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 ; about 36 ohm, 6 % of the upper arm, near the footer share so the ratio holds over corners
XRw1 wake_top wake_t1 VSS rppd w=5u l=2.92u ; ten equal 178 ohm units, 3 over 7, 400 ohm Thevenin, 0.64 mA; 600 ohm left the inputs 7.6 mV off at fast
XRw2 wake_t1 wake_t2 VSS rppd w=5u l=2.92u ; divider unit
XRw3 wake_t2 tap_wake VSS rppd w=5u l=2.92u ; divider unit
XRw4 tap_wake wake_b1 VSS rppd w=5u l=2.92u ; divider unit
XRw5 wake_b1 wake_b2 VSS rppd w=5u l=2.92u ; divider unit
XRw6 wake_b2 wake_b3 VSS rppd w=5u l=2.92u ; divider unit
XRw7 wake_b3 wake_b4 VSS rppd w=5u l=2.92u ; divider unit
XRw8 wake_b4 wake_b5 VSS rppd w=5u l=2.92u ; divider unit
XRw9 wake_b5 wake_b6 VSS rppd w=5u l=2.92u ; divider unit
XRw10 wake_b6 wake_foot VSS rppd w=5u l=2.92u ; divider unit
XMwf wake_foot foot_gate VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=2 ; about 68 ohm, sets the wake tap a few mV under the main tap, against the charge the switches release; centres the inputs between slow_cold and ff, 1.08 V, 85 C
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
