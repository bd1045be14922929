# A slowly falling enable broke the re-wake after a 15 ns EN low

To ramp the tail current off, the enable driver was once made weak, so that en took about 31 ns to
reach mid-rail at slow_cold. The rewake bench then failed at slow_cold: after the 15 ns EN low,
`out` came back 50 mV under its bias and was still 24 mV low when EN fell again 60 ns later.

In a 15 ns gap en only fell to about 0.55 V. That was low enough to cut most of the tail current, so
`drive` rose by 0.3 V and carried the follower's gate above VDD, where the gate's pull-up and
switches clipped it. It was not low enough for the wake cell to re-arm, so the next rising EN made
no pulse, and only the weak gate could pull the follower's gate back, over about 100 ns.

Fix: en now falls fast, but only after a delay, set by a weak NMOS on a 40 fF capacitor and squared
by the en_pre inverter. A shorter EN low leaves en high and the tail running, and a longer one drops
en fully, which re-arms the wake pulse. The driver's source current, on en_b, and the trim
segments, on te0 to te2, ramp down during the delay, so the step when en falls is only the eight
base tail units. An EN low within about a nanosecond of the delay still re-armed the pulse only in
part, and a shorter one that had ramped the source down made no pulse at all; the re-arm latch of
rewake-near-enable-delay.md mends both.
