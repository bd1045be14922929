# An EN low a little shorter than the enable delay gave no wake pulse

The rewake bench ran EN lows of 5, 15, 40 and 400 ns, clear of the enable delay (then 19 ns at
typical, 13 to 30 ns over the corners). A run of the extracted core at typical with lows from 16
to 24 ns showed what lies between: after lows of 16 to 19 ns `out` took 19.9 to 22.4 ns to come
within 20 mV of its bias, over the 20 ns of the wake row.

Cause: en had not fallen, or had only just fallen, so the pulse generator did not re-arm and the
rising EN made no pulse. Meanwhile en_b had ramped the driver's source down (as it must before en
falls), pbias had been pulled to 0.75 to 0.85 V through the source units, and the tail line had
drooped. When EN rose the source came back at once, and `fgate`, held by the coupling capacitor,
was left about 30 mV out, with only the weak gate to take it back.

Fix, in the control block: a rising EN that finds en still high drops en for about 2 ns first,
so the pulse generator re-arms. A first try set an RC node while EN was low and held en low until
it had run down. An EN low of 0.4 ns at typical and 0.7 ns at slow_cold set that node only in part,
which gave a short dip, a 2.6 to 6 ns pulse and then 39 to 42 ns to settle. The kept design is a
latch of two NANDs, set by EN low while en is high and reset once en has been low for an RC delay
(20 kohm and 75 fF) on late_rc. A latch has no partial state, so the dip has its full length
however short the EN low was. In runs of the extracted netlist at typical, slow_cold and fast with
EN lows from 0.1 to 20 ns, every low either changed nothing (0.1 ns at typical, up to 0.2 ns at
slow_cold) or gave the full pulse, and `out` settled within 4.2 to 12 ns. Those runs had the
squaring NAND's stack at 2u; the kept 1.5u stack was run in the rewake row at the four corners. After a long EN low the
latch has been reset before EN rises, so the wake takes no longer than before. The stacked pull-down
of the squaring NAND is 1.5u, so the enable delay stays at 14 to 31 ns over the corners.

The rewake bench now runs lows of 1, 5, 15, 20, 25, 30, 35 and 400 ns, which straddle the delay
at every corner.
