# The wake missed 20 ns at fast after the two-way line switch

Once the tail-line replica's switch became a complementary pair (XMrc with XMrcn), the wake bench
at fast settled `out` only after 23.9 ns, and the rewake bench after 36.1 ns, against the 20 ns row.
`out` came out of the pulse about 30 mV above its bias and crept back over some 50 ns.

The NMOS half of the switch turns off first at the end of the pulse, with about 0.9 V of gate drive
at fast, and half of its channel charge lands on the tail line. The line dropped 2.5 mV, which is
0.6 % of nbias and about 3 % of the tail current. `drive` rose about 15 mV, the coupling capacitor passed
the step to the follower's gate after its strong switch had opened, and only the weak gate
(a corner of a few MHz) could pull it back.

Fix: a half-size NMOS dummy (XMqrc) on the line, driven by `wake_b_local`, turns on one stage after
XMrcn turns off and takes the charge back. The line now keeps its level across the release to
0.2 mV, and the wake at fast settles in about 9 ns.
