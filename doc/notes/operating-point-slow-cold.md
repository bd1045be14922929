# The enabled operating point failed at slow_cold

The AC benches (ac, driver) take the macro's enabled operating point. At ss, 1.08 V and -20 C
ngspice's gmin and source stepping both failed, and so did its transient fallback, with the trouble
reported at the enable buffer. The wake bench, which solves the same point through a 0.1 ohm
supply, converged. Several nodes are held only by weak devices (the inputs, the tail line, the
follower's gate), so the Jacobian is nearly singular there while the stepping walks the supply up.

Fix: every run sets `rshunt=1e12` through the configuration's [spice] options, a 1 Tohm conductance
from each node to ground. It draws well under 1 nA in all and moves no bias by a measurable amount.
