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

Fix: that PMOS (XMfp) is 0.4u wide. In the same transient at 0.45u the inputs were 2.0 mV above the
tap at the end of the pulse (1.4 mV at 0.6u, and 1.95 mV with the 0.3u PMOS at 0.7u long).

- First cut, 0.45u: `signoff sim` of the wake bench on the extracted core gave 4.25 mV at the
  crossing and -4.78 mV at slow_cold (-4.46 before), where the faster ramp lets the inputs settle
  further onto the wake tap, which sits a few millivolts under the main tap on purpose. The enable
  step at fast read 16.5 mV, but only because the kick reservoir had sagged 145 mV below VDD behind
  its first, too weak keeper (kick-supply-damps-disabled-grid.md). With the reservoir held at VDD
  the step was 17.1 mV, over the 17 mV row.
- Kept, 0.4u: the sign-off run (extracted core) gives 4.80 mV at the crossing, -4.73 mV at
  slow_cold and an enable step of 16.58 mV at fast, so both rows hold, each with little margin.
  The wake at slow rose from 11.0 to 14.7 ns. There `out` dips 18 to 20 mV under its bias about
  14 ns after EN as the bias cell finishes settling (wake-release-level.md). The inputs now end
  the pulse 3.1 mV under the tap (2.3 mV before), the dip about 1 mV deeper reaches 20 mV, and the
  settle is read after it.

A wider PMOS lowers the crossing but lifts the enable step at fast and takes slow_cold towards
-5 mV. Slowing the kicks instead (XMrk at 3.5u, XMnk at 1.5u) left the enable step at 17.05 and
17.01 mV, so the footer's ramp is what sets it.

The remade crossing record (`make crossings`, extracted core, with the kick reservoir's feed switch
and keeper and the 0.4u footer) misses no row. Its wake settle at ss MOS, 1.08 V, 85 C with bcs
passives rose from 14.6 to 15.7 ns, inside the 20 ns row, and its inputs there end the pulse
1.5 mV under the tap, where they were 2.9 mV above it.

The crossing is now a project row, inputs_common_mode_hot_low, run at the fast corner with the
supply and temperature set to 1.08 V and 85 C.
