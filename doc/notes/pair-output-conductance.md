# The pair alone could not reach the gain budget

With the tail referred to VSS, all of a had to come from the pair. At 0.35 mA a side the pair's
output conductance is about 0.3 mS at every length from 0.13 to 0.5 um (gm r_o of 15 to 25 at the
0.3 V that the pair has across it), so R_L in parallel with r_o stays near 1 kOhm whatever R_L is.
The pair gave a of 1.2 to 2.1. Longer pairs were worse: their lower threshold raised the tail node,
and at a 0.65 V load drop they fell into triode.

Fix: the tail's gate line follows VDD above 1 MHz, as the plan intended, which adds g_mt R_L / 2
(about 2.3 at typical). R_L came down to about 950 ohm, a 0.3 V drop, and a is about 3.5 to 4 at
typical.
