# Two kicks could not move to the local kick supply

The kicks into diode-connected nodes (cell_n, nfast, the replica's NMOS gate) draw their charge
from a 4 pF capacitor that the grid refills through 2.1 kohm, so their spike does not reach the
supply. Two other devices were tried on the same node and moved back to VDD.

- The line kick XMrk charges the tail line, whose 2 pF capacitor XCt sits on VDD. Drawn from VDD,
  most of that charge goes round a local loop and the grid sees little of it. Drawn from the local
  capacitor, XCt returns it to VDD as a negative spike. To settle the line in time at slow_cold the
  kick then needed 8u, and the enable step at fast was 20.7 mV, against 16.7 mV with 4u on VDD and a
  similar settling (7.4 against 7.7 ns).
- The start-up device XMs keeps pulling `g` up until the reference runs. On the sagging local
  supply the cell started later, and the tail line at slow_cold settled after 7.98 ns against the
  8 ns row.

Fix: both stay on VDD. XMrk is 4u instead of 12u, which keeps the line within 2 % at slow_cold after
7.3 ns.
