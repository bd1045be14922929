# The follower's gate did not reach its bias at slow_cold

At ss, 1.08 V and -20 C the strong switch that holds the follower's gate at the replica level during
the wake pulse barely conducted: its NMOS sees 0.38 V of gate drive against a threshold near 0.5 V,
and the 4 um PMOS alone gave several kOhm against the 1 pF coupling capacitor. The gate ended the
pulse 40 mV away from the replica, and out started 50 mV low.

Fix: the PMOS half is 16 um, which carries the switch at 1.08 V; the gate now ends within about
15 mV of the replica there. The rest of the slow_cold error comes from the bias lines, which were
still settling when the pulse ended.
