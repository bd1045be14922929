# Inputs short of the tap at ff MOS, 1.08 V, 85 C

The crossing record had the inputs' common-mode error after the wake pulse at 7.0 mV at ff MOS,
1.08 V, 85 C with bcs passives, against the project's 5 mV. Every locked corner held it, the worst
being slow_cold at -4.5 mV.

Cause: the inputs rest at VDD while disabled, and in the wake pulse the 400 ohm wake divider pulls
them down to the tap through the strong switches. A transient of the wake bench at that crossing,
code 3, saved the tap, the wake tap and both inputs. The wake tap's settling has a time constant of
about 1 ns, but the divider's footer was still ramping on for the first 2 to 3 ns of the 7.0 ns
pulse, since its gate is pulled up by a 0.3u by 1u PMOS that is weakest at the low supply. When the
pulse ended the wake tap was still 3.5 mV above the tap and the inputs 4.4 mV, and the switches'
release added about 2 mV.

Fix: that PMOS (XMfp) is 0.45u wide. In the same transient the inputs are then 2.0 mV above the tap
at the end of the pulse (1.4 mV at 0.6u, and 1.95 mV with the 0.3u PMOS at 0.7u long). With `signoff sim` of the wake bench
on the extracted core the error at the crossing is 4.25 mV, and at slow_cold -4.78 mV (-4.46
before), where the faster ramp lets the inputs settle further onto the wake tap, which sits a few
millivolts under the main tap on purpose. The enable step at fast rose from 16.2 to 16.5 mV of the
17 mV allowed (droop bench). A wider PMOS would lower the crossing further but take slow_cold past
5 mV, so 0.45u is kept.

The remade crossing record (`make crossings`, extracted core, after this fix and the kick
reservoir's feed switch) misses no row. Its wake settle at ss MOS, 1.08 V, 85 C with bcs passives
rose from 14.6 to 16.6 ns, inside the 20 ns row. The inputs there now end the pulse 2.3 mV under
the tap, where they were 2.9 mV above it; which of the two changes moved the settle was not run
apart.

The crossing is now a project row, inputs_common_mode_hot_low, run at the fast corner with the
supply and temperature set to 1.08 V and 85 C.
