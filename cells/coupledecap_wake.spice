.subckt coupledecap_wake VDD VSS en wake_b

* Stages 1 and 2 carry equal RC delays on opposite edges, so a shift in the switching
* threshold of the next inverter cancels to first order across the corners.

* DELAY STAGE 1
XM1n drive1 en VSS VSS sg13_lv_nmos w=1u l=0.13u     ; on-resistance well below the 21 k resistor
XM1p drive1 en VDD VDD sg13_lv_pmos w=2u l=0.13u     ; on-resistance well below the 21 k resistor
XR1 drive1 delay1 VSS rppd w=0.5u l=41u              ; 21 k, with C1 about 3 ns to mid-rail
XC1 delay1 VDD cap_cmim w=12u l=12u                  ; 0.22 pF to VDD, so delay1 starts high on a fast supply ramp

* DELAY STAGE 2
XM2n drive2 delay1 VSS VSS sg13_lv_nmos w=1u l=0.13u    ; as stage 1
XM2p drive2 delay1 VDD VDD sg13_lv_pmos w=2u l=0.13u    ; as stage 1
XR2 drive2 delay2 VSS rppd w=0.5u l=41u                 ; as stage 1
XC2 delay2 VSS cap_cmim w=12u l=12u                     ; to VSS, so delay2 starts low on a fast supply ramp

* RE-ARM
* Enable low resets both delay nodes at once, so the next rising enable makes a full pulse however
* short the low time was. Through the resistors alone the chain took about 20 ns to re-arm.
XMr1 delay1 en VDD VDD sg13_lv_pmos w=1u l=0.13u     ; 0.22 pF to VDD in about 0.3 ns
XMr2 delay2 drive1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; 0.22 pF to VSS in about 0.3 ns

* DELAY STAGE 3
XM3n delay3 delay2 VSS VSS sg13_lv_nmos w=1u l=0.13u    ; squares the slow edge of delay2
XM3p delay3 delay2 VDD VDD sg13_lv_pmos w=2u l=0.13u    ; 2:1 for a mid-rail threshold

* PULSE GATE
XMga pulse_n en VDD VDD sg13_lv_pmos w=2u l=0.13u        ; fanout 2 into the buffer
XMgb pulse_n delay3 VDD VDD sg13_lv_pmos w=2u l=0.13u    ; fanout 2 into the buffer
XMgc pulse_n en gate_mid VSS sg13_lv_nmos w=2u l=0.13u   ; stacked pair at 2x
XMgd gate_mid delay3 VSS VSS sg13_lv_nmos w=2u l=0.13u   ; stacked pair at 2x

* OUTPUT BUFFER
XMb1n pulse pulse_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; fanout 5 into the output stage
XMb1p pulse pulse_n VDD VDD sg13_lv_pmos w=3u l=0.13u      ; 2:1 for equal edges
XMb2n wake_b pulse VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; 0.3 pF with edges near 0.15 ns
XMb2p wake_b pulse VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 ; 2:1 for equal edges
.ends
