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

Fix: a PMOS switch on `en_b` opens the reservoir's feed while the macro is disabled, and a weak
long-channel PMOS keeps the capacitor at VDD, so the first kick after a long disable still finds it
charged. The keeper passes a few microsiemens, which the grid does not see. The enabled macro is
unchanged but for the switch's resistance beside XRk. `signoff sim` of the resonance bench at slow on
the extracted core now gives 185.0 ohm disabled and a 16.4 dB reduction (15.7 before). The droop
bench at fast gives an enable step of 16.2 mV (16.3 before), and the rewake bench at slow_cold a
worst settle of 11.97 ns (11.97 before).

## Attempts at 190 ohm

1. 1,100 um of switch split over the four load units, against the 500 um of the plan (built): 185
   ohm at slow on the schematic before the kick supply existed, 171.9 ohm with it.
2. 1.5 times that width on the schematic (not kept): 189 ohm, before the kick supply existed.
3. The reservoir's feed opened while disabled (built): 185.0 ohm at slow on the extracted core.

With the feed open, the rest of the gap is mostly the load's own series resistance. On the same
grid an ideal 20 pF peaks at 207.6 ohm and an ideal 22.2 pF (the load at the wcs corner) at 204.8
ohm, while 22.2 pF with 0.79 ohm in series peaks at 192.2 ohm. The macro's other 0.9 pF and its
remaining 0.26 ohm of loss take that to 185 ohm. Schematic runs of the disabled port with the switches widened and XCk removed (the open feed gives
the same within 0.1 ohm) gave 188.7
ohm at 1.5 times, 190.6 ohm at 2 times and 192.5 ohm at 3 times. Two times means a load channel
about 5.5 um wider in the drawn core, twice the gate charge on `clamp` and more junction capacitance
on `out`, which is not drawn. The row peak_disabled holds the figure at slow and stays in
signoff/pending as a listed miss.
