# A short EN low gave no full wake

With EN low for 5 ns, `out` took 34 ns to come within 20 mV of its bias at typical and 74 ns at
slow_cold. Two faults stacked.

- The pulse generator re-armed only through its own RC stages (21 kohm and 0.22 pF each), so a
  rising EN less than about 20 ns after a falling one made no pulse. Fix: a PMOS resets `delay1` to
  VDD and an NMOS resets `delay2` to VSS while enable is low, so the chain re-arms in well under
  1 ns.
- With the pulse back, `out` still settled 20 mV high after every short gap. The tail line keeps its
  charge through a short gap (its pull-down is weak on purpose), and the kick then drove it about
  50 mV above its level. The line's wake replica joined the line through a PMOS alone, which
  conducts well only while the replica pulls the line up, so the pulse could not take the excess
  back. The 1 us decay through the weak feed then walked `drive`, and through the coupling
  capacitor the follower's gate. Fix: an NMOS in parallel with that PMOS, gated by `wake`, so the
  replica sets the line from above as well as from below.

After both fixes the rewake bench (EN low for 5, 15, 40 and 400 ns) settles within 5.4 ns at
typical and 9.6 ns at slow_cold, from `signoff sim` of the rewake bench on the schematic.
