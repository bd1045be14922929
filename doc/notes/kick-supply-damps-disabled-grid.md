# The kick reservoir damped the disabled grid

The design review asked that the disabled grid segment still peak at 190 ohm or more at slow, so
that the gating switches leave the load a plain decap. With 1,100 um of switch the schematic gave
185 ohm at slow when the case was first run. Later, after the kick supply had been added to the
bias cell, the sign-off run gave 171.9 ohm on the extracted core, and the same 172.0 ohm on the
core's schematic, so the drop did not come from the layout.

Cause: the kick supply is a 4 pF MOS capacitor (XCk) that the grid refills through 2.1 kohm (XRk).
At 145 MHz that series pair is a conductance of about 0.47 mS from VDD to VSS, more than the load's
own loss (0.79 ohm of switch and plate resistance in series with 22.2 pF at slow, about 0.32 mS).
Runs of the disabled port at 145 MHz, with the grid peak beside them (slow, one ngspice deck per
variant outside signoff, bias and control schematic):

| Variant | Port series resistance (ohm) | Port capacitance (pF) | Disabled peak (ohm) |
|---|---|---|---|
| load alone, switches on | 0.79 | 22.2 | |
| whole macro, extracted core | 1.96 | 23.4 | 171.9 |
| whole macro, core's schematic | 1.98 | 23.2 | 172.0 |
| whole macro, core's schematic, XCk removed | 1.05 | 23.1 | 185.1 |
| whole macro, core's schematic, each of XCp, XCn, XCt, XCg removed | 1.97 to 1.99 | 23.0 to 23.2 | 172.0 to 172.1 |

Fix: a PMOS switch on `en_b` opens the reservoir's feed while the macro is disabled, and a small
PMOS keeper holds the capacitor near VDD, so the first kick after a long disable still finds it
charged. The enabled macro is unchanged but for the switch's resistance beside XRk. With the first
keeper (0.15u by 8u) `signoff sim` of the resonance bench at slow on the extracted core gave 185.0
ohm disabled and a 16.4 dB reduction (15.7 before), the droop bench at fast an enable step of 16.2
mV (16.3 before), and the rewake bench at slow_cold a worst settle of 11.97 ns (11.97 before).

That keeper was too weak. The sign-off run showed the disabled current at fast and 85 C down from
4.40 to 3.34 uA, and an operating point of the disabled macro there put the reservoir at 1.057 V on
a 1.32 V supply: the leakage on `kick_supply`, about 1 uA, which XRk used to carry, now dropped
264 mV across the keeper. It sagged 24 mV at slow and 63 mV at typical. The keeper is now 0.3u by
0.5u, which holds the reservoir within 25 mV of VDD at fast and 85 C (operating point) and brings
the disabled current there back to 4.26 uA of the 5 uA allowed (idd bench). Its gate is on `en`, so
it is off while enabled and a kick's refill goes through XRk alone, as before the change. With the
reservoir full again the enable step at fast was 17.1 mV, over its 17 mV row, against 16.5 mV with
the sagging reservoir; the wake footer was then narrowed (inputs-short-of-tap-at-fast-hot-low.md). It passes more at
145 MHz, so the disabled peak at slow is 183.8 ohm (resonance bench, extracted core). At the ff,
1.08 V, 85 C crossing the wake settles in 6.9 ns, against 7.5 ns with the sagging reservoir.

## Attempts at 190 ohm

1. 1,100 um of switch split over the four load units, against the 500 um of the plan (built): 185
   ohm at slow on the schematic before the kick supply existed, 171.9 ohm with it.
2. 1.5 times that width on the schematic (not kept): 189 ohm, before the kick supply existed.
3. The reservoir's feed opened while disabled (built): 185.0 ohm at slow on the extracted core with
   the first keeper, 183.8 ohm with the keeper that holds the reservoir at ff and 85 C.

With the feed open, the rest of the gap is mostly the load's own series resistance. On the same
grid an ideal 20 pF peaks at 207.6 ohm and an ideal 22.2 pF (the load at the wcs corner) at 204.8
ohm, while 22.2 pF with 0.79 ohm in series peaks at 192.2 ohm. The macro's other 0.9 pF and its
remaining loss, the keeper's included, take that to 184 ohm.

Schematic runs of the disabled port at slow with the present keeper and the switches widened gave 183.8 ohm at the drawn width, 187.4 ohm at 1.5 times, 189.2 ohm at 2 times, 190.4 ohm at 2.5 times
and 191.1 ohm at 3 times. About 2.5 times means a load channel some 8 um wider in the drawn core,
two and a half times the gate charge on `clamp` and more junction capacitance on `out`, which is
not drawn. The row peak_disabled holds the figure at slow and stays in signoff/pending as a listed
miss.

## With the drawn wiring

The figures above come from capacitance-only extractions, which leave out the drawn resistance in
series with the disabled load. The wiring record (`make wiring`, doc/records/wiring.md) extracts the
core with resistance as well. On the first core the switches reached VSS through 3.96 ohm of
drawn metal and cuts, and the disabled peak at slow fell from 183.8 to 139.8 ohm with it, so the
gap to 190 ohm was mostly wiring, not switch width. On the core redrawn under its array the same
path is 0.553 ohm (from the VSS pin at the foot of the left stripe) and the switches' drains reach
the plates through 0.071 ohm, and the disabled peak at slow is 166.0 ohm with resistance against
182.0 ohm without. The row peak_disabled is judged on the capacitance-only extraction that signoff
runs, and stays in signoff/pending as a listed miss with both figures; its cause is the load's own
0.79 ohm of switch and plate resistance with the VSS return's 0.553 ohm beside it.

