# The line kick trades the enable step at fast against the wake's accuracy

The tail line must reach its level early in the wake pulse, because `drive` has to settle before the
follower's gate is let go. Whatever is still moving on `drive` after that point reaches `out`
through the coupling capacitor and decays only through the weak gate, over tens of ns. A fast line
means a fast rise of the tail current, and that current is what the grid feels.

We tried five settings of the line kick, each at the trim code that the tester picks, with the
enable step at fast taken on the droop bench's grid and the error of `out` 15 ns after EN at
typical on the wake bench's quiet supply:

| Line kick | Enable step at fast | Error of out at typical |
|---|---|---|
| XMrk 4u | 15.8 mV | -16 mV |
| XMrk 8u | 19.4 mV | -7 mV |
| XMrk 1u, line parked at 0.31 V while disabled | 19.8 mV | -5 mV |
| XMrk 1u, line parked at 0.26 V while disabled | 18.4 mV | -7 mV |
| XMrk 1u, line parked at 0.21 V while disabled | 17.1 mV | -10 mV |

Parking the line near the tail's threshold (a weak PMOS into a switched diode while EN is low) did
no better than a stronger kick. It moves the tail current's rise forward in the same way.

We kept XMrk at 4u with no parking. The enable step at fast is then 1.2 mV inside its 17 mV row.
`out` comes out of the wake about 16 mV under its bias at typical, and 15 to 20 mV under it at slow
for some 10 ns, so the wake figure at slow (14.0 ns) rests on a margin of only 2 to 3 mV in the
20 mV band. A faster start of the tail current that does not reach the supply would need a change
in the core, for example a longer wake pulse at the typical and slow corners.
