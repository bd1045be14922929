# The follower bias sagged when the wake leg switched off

The first wake leg of the follower's gate replica was cut off by an NMOS switch at its foot. When the
pulse ended the leg's source node floated, and the leg's diode, still on `fref`, kept pulling current
until that node charged up. The main replica's 20 uA had to supply it, and `fref` fell from 0.83 V to
0.67 V for several nanoseconds, just as the strong switch released the follower's gate.

Fix: the leg's diode is cut off at its drain by a complementary switch, and the main replica carries
an identical, always-on switch, so the two legs still match finger for finger. The leg's PMOS source
is switched on its source side, where the drop does not change its current.
