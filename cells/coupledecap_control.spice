.subckt coupledecap_control VDD VSS EN TRIM0 TRIM1 TRIM2 en_buf en_b te0 te1 te2 clamp en_arm

* INPUT STAGE
XMinn enable_n EN VSS VSS sg13_lv_nmos w=1u l=0.13u     ; about 5 fF on the stdcell buffer
XMinp enable_n EN VDD VDD sg13_lv_pmos w=2u l=0.13u     ; 2:1 for a mid-rail threshold

* CLAMP DRIVER
* The clamp falls within 2 ns and rises on a single long-channel PMOS. The slow rise keeps the
* switches from grounding the 20 pF load in one step, which would pull the supply grid.
XMgaten clamp_gate enable_n VSS VSS sg13_lv_nmos w=2u l=0.13u    ; off while enabled, edge not timed
XMgatep clamp_gate enable_n VDD VDD sg13_lv_pmos w=4u l=0.15u    ; fanout 2 into the pull-down, l=0.15u for leakage
XMclampn clamp clamp_gate VSS VSS sg13_lv_nmos w=4u l=0.13u    ; EN to mid-rail in 0.9 ns at typical and 1.4 ns at slow; a harder edge pulls out below VSS, and the load draws that charge from the grid
XMclampp clamp enable VDD VDD sg13_lv_pmos w=0.5u l=1u    ; about 14 uA, rise over 120 ns at fast and 210 ns at slow, out discharges over about 10 ns

* ENABLE COPY
XMenan enable enable_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; fanout about 7: en_b, en_pre, NANDs, clamp pull-up
XMenap enable enable_n VDD VDD sg13_lv_pmos w=3u l=0.15u      ; l=0.15u for leakage while disabled

* EN_B DRIVER
* en_b ramps both ways, so the driver's source current leaves and comes back over several ns. After an
* EN low shorter than the enable delay it comes back while pbias is still at its level, and a fast edge
* there switched the source back on within 1 ns, which rang the supply grid by up to 27 mV.
XMenbn en_b enable VSS VSS sg13_lv_nmos w=0.3u l=1u     ; weak, the source switches come back on over several ns as en_b falls
XMenbp en_b enable VDD VDD sg13_lv_pmos w=0.5u l=2u     ; weak, the driver's source current ramps down over about 8 ns as en_b rises

* EN DRIVER
* en falls about 20 ns after EN at typical (14 to 31 ns over the corners), once en_b has taken the
* driver's source down, and then falls fast. A shorter EN low leaves en high and the tail running,
* and a longer one drops en fully and re-arms the wake pulse. The pulse generator alone takes en_arm,
* which carries the re-arm dip below as well; the dip on en itself switched the whole macro off and on
* within 4 ns and pulled the follower's gate 0.23 V towards VDD, which rang the supply grid.
XMdlp en_delay enable_n VDD VDD sg13_lv_pmos w=2u l=0.13u    ; clears the delay at once when EN rises
XMdln en_delay enable_n VSS VSS sg13_lv_nmos w=0.15u l=10u    ; under 1 uA out of the delay capacitor
XCdl VSS en_delay VSS VSS sg13_lv_nmos w=2u l=2u    ; about 40 fF in inversion
XMsqn en_pre en_delay sq_mid VSS sg13_lv_nmos w=1.5u l=0.13u    ; NAND with dip_b, squares the slow delay edge, fanout 6 into the output stage
XMsqs sq_mid dip_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u          ; stacked pair, 1.5u so the threshold and the delay stay near those of the single 1u device
XMsqp en_pre en_delay VDD VDD sg13_lv_pmos w=2u l=0.13u       ; 2:1 for equal edges
XMsqd en_pre dip_b VDD VDD sg13_lv_pmos w=2u l=0.13u          ; holds en_arm low in the dip
XMcqn en_core_b en_delay VSS VSS sg13_lv_nmos w=1u l=0.13u    ; squares the delay edge for en; one 1u device beside the NAND's 1.5u stack
XMcqp en_core_b en_delay VDD VDD sg13_lv_pmos w=2u l=0.13u    ; 2:1 for equal edges

* RE-ARM DIP
* A rising EN that finds en still high drops en_arm for about 2 ns before it rises, so the pulse
* generator in the core re-arms and the rising EN gives a full wake pulse. Without it an EN low a
* little shorter than the enable delay left en high and no pulse, while the driver's source had
* ramped down, and out took 20 to 22 ns; an EN low within 1 ns of the delay re-armed the generator
* only in part. The latch armed is set by EN low while en_arm is high, and reset once en_arm has
* been low for the RC delay on late_rc; while it is set, a high EN holds en_arm low. So any rising
* EN that is passed on finds the generator re-armed, and the dip has its full length however short
* the EN low was that set it: a latch has no partial state. An RC node in its place let a short EN low set it
* in part and gave a short dip, a 2.6 ns pulse and 39 ns to settle. An EN low that outlasts the
* delay by the dip costs no wake time, since the latch is reset before EN rises.

* set when EN is low and en_arm high
XMsta set_b enable_n set_mid VSS sg13_lv_nmos w=1u l=0.13u    ; NAND of enable_n and en_arm
XMstb set_mid en_arm VSS VSS sg13_lv_nmos w=1u l=0.13u        ; stacked pair
XMstc set_b enable_n VDD VDD sg13_lv_pmos w=1u l=0.13u        ; pull-up pair
XMstd set_b en_arm VDD VDD sg13_lv_pmos w=1u l=0.13u          ; pull-up pair

* reset once en_arm has been low for about 1.5 ns
XMlan late_a en_arm VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; inverter into the delay resistor
XMlap late_a en_arm VDD VDD sg13_lv_pmos w=1u l=0.13u          ; inverter into the delay resistor
XRla late_a late_rc VSS rppd w=0.5u l=40u                       ; about 20 kohm
XCla late_rc VSS cap_cmim w=7u l=7u                             ; 75 fF, 1.5 ns with the resistor; rppd and cap_cmim hold it over the corners
XMlax late_rc en_arm VSS VSS sg13_lv_nmos w=1u l=0.13u          ; clears the delay at once when en_arm rises
XMlin reset_b late_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; squares the slow edge
XMlip reset_b late_rc VDD VDD sg13_lv_pmos w=1u l=0.13u         ; 2:1 for a mid-rail threshold

* SR latch of two NANDs
XMaa armed set_b arm_m1 VSS sg13_lv_nmos w=1u l=0.13u           ; armed = NAND(set_b, armed_n)
XMab arm_m1 armed_n VSS VSS sg13_lv_nmos w=1u l=0.13u           ; stacked pair
XMac armed set_b VDD VDD sg13_lv_pmos w=1u l=0.13u              ; pull-up pair
XMad armed armed_n VDD VDD sg13_lv_pmos w=1u l=0.13u            ; pull-up pair
XMba armed_n reset_b arm_m2 VSS sg13_lv_nmos w=1u l=0.13u       ; armed_n = NAND(reset_b, armed)
XMbb arm_m2 armed VSS VSS sg13_lv_nmos w=1u l=0.13u             ; stacked pair
XMbc armed_n reset_b VDD VDD sg13_lv_pmos w=1u l=0.13u          ; pull-up pair
XMbd armed_n armed VDD VDD sg13_lv_pmos w=1u l=0.13u            ; pull-up pair

* the dip: en_pre held high while EN is high and the latch is set
XMdpn dip_b enable dip_mid VSS sg13_lv_nmos w=1u l=0.13u  ; NAND of enable and armed: low in the dip
XMdps dip_mid armed VSS VSS sg13_lv_nmos w=1u l=0.13u     ; stacked pair
XMdpe dip_b enable VDD VDD sg13_lv_pmos w=1u l=0.13u      ; pull-up pair
XMdpa dip_b armed VDD VDD sg13_lv_pmos w=1u l=0.13u       ; pull-up pair

* EN OUTPUT STAGES
XMenn en_buf en_core_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; 0.3 pF with edges near 0.3 ns
XMenp en_buf en_core_b VDD VDD sg13_lv_pmos w=8u l=0.15u ng=2    ; l=0.15u halves its leakage while disabled
XMarn en_arm en_pre VSS VSS sg13_lv_nmos w=1u l=0.13u     ; light load: the pulse generator's inputs, the latch and the core's track
XMarp en_arm en_pre VDD VDD sg13_lv_pmos w=2u l=0.15u     ; l=0.15u for leakage while disabled

* TRIM ENABLES
XMna0a trim_n0 enable VDD VDD sg13_lv_pmos w=1u l=0.13u    ; te timing is relaxed
XMna0b trim_n0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; te timing is relaxed
XMna0c trim_n0 enable trim_s0 VSS sg13_lv_nmos w=1.5u l=0.13u    ; stacked pair at 1.5x
XMna0d trim_s0 TRIM0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; stacked pair at 1.5x
XMte0n te0 trim_n0 VSS VSS sg13_lv_nmos w=0.15u l=4u    ; weak, te0 falls over about 10 ns and its tail and source segments ramp down with it
XMte0p te0 trim_n0 VDD VDD sg13_lv_pmos w=3u l=0.2u       ; l=0.2u cuts its leakage while disabled

XMna1a trim_n1 enable VDD VDD sg13_lv_pmos w=1u l=0.13u    ; as te0
XMna1b trim_n1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as te0
XMna1c trim_n1 enable trim_s1 VSS sg13_lv_nmos w=1.5u l=0.13u    ; as te0
XMna1d trim_s1 TRIM1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; as te0
XMte1n te1 trim_n1 VSS VSS sg13_lv_nmos w=0.15u l=4u    ; as te0
XMte1p te1 trim_n1 VDD VDD sg13_lv_pmos w=3u l=0.2u       ; as te0

XMna2a trim_n2 enable VDD VDD sg13_lv_pmos w=1u l=0.13u    ; as te0
XMna2b trim_n2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as te0
XMna2c trim_n2 enable trim_s2 VSS sg13_lv_nmos w=1.5u l=0.13u    ; as te0
XMna2d trim_s2 TRIM2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; as te0
XMte2n te2 trim_n2 VSS VSS sg13_lv_nmos w=0.15u l=4u    ; as te0
XMte2p te2 trim_n2 VDD VDD sg13_lv_pmos w=3u l=0.2u       ; as te0
.ends
