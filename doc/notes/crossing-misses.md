# Rows missed at the corner crossings

The crossing record (doc/records/crossings.md, `make crossings` on the extracted core) runs each
block's shortest bench at four crossings of the specification's ranges. Three rows missed there
while every locked corner holds them.

- wake at slow_mos_bcs (ss MOS, 1.08 V, 85 C, bcs passives): 20.4 ns against 20 ns. The part trims
  to code 1 there, and `out` leaves the pulse 16 to 20 mV under its bias because the bias cell has
  not quite settled when the pulse ends, so the last millivolts go through the follower's weak
  gate. First attempt: the weak gate at half its length took the schematic's figure from 49 ns to
  34 ns only, and was dropped. A longer pulse would help, but the pulse row allows 14 ns and
  slow_cold already makes 11.9 ns. Second attempt, kept: the weak gate at l=0.13u, 0.3u wide
  (wake-tail-after-pulse.md), took this crossing to 14.6 ns on the extracted core; mended. The
  faster footer ramp below moved it to 15.7 ns.
- inputs_common_mode at fast_hot_low (ff MOS, 1.08 V, 85 C, bcs passives): 7.0 mV against 5 mV.
  The inputs had not reached the wake tap when the short pulse ended, because the wake divider's
  footer ramped on slowly at the low supply. A faster footer ramp took it to 4.80 mV on the
  extracted core (sign-off run) (inputs-short-of-tap-at-fast-hot-low.md); mended, and kept as the project row
  inputs_common_mode_hot_low.
- amplifier_gain at fast_hot_low (2.43) and slow_mos_bcs (2.50), against the plan's 2.6. These
  were the gain at code 0, not code 3, because the amplifier bench set its code before the trim
  pins' default (amplifier-bench-at-code-0.md). At code 3 the remade record reads 3.11 and 3.02;
  mended.

None remains. The mended wake crossing is not a row of the project, since a corner added to
signoff/coupledecap.toml would run every row there, locked rows included, so it stays in the
crossing record. The inputs' crossing shares its process and passives with the fast corner, so its
row runs there with the supply and temperature set.

## After the core was redrawn and the bias cell repaired

The record was remade (`make crossings`, extracted redrawn core, bias and control schematic) with
ff MOS, 1.32 V, 85 C and bcs passives added as the crossing fast_hot. Five misses came out, none
mended yet, each listed in signoff/pending:

- At fast_hot the wake takes 22.5 ns (20 allowed), the tail line 54.7 ns to settle within 2 % in
  the bias block's bench (8 allowed), pbias 8.6 ns (8 allowed), and the inputs end the pulse
  5.9 mV off the tap (5 allowed). The cause has not been looked into. The tail line's settle is far
  out of line with the other crossings (3.6 to 8.9 ns), so it is the first thing to run again.
- At fast_hot_low the tail line settles in 8.95 ns (8 allowed), against 3.72 ns in the record made
  before the bias cell's repairs for the enable step. Those repairs took the kicks off the replica
  gate and pbias, which had started the tail line's replica at once.


The repair of the wake on the grid segment (doc/notes/wake-on-grid-segment.md) changed these
figures in the record remade after it: at fast_hot the wake takes 8.4 ns, the tail line 57.0 ns,
pbias 9.0 ns and the inputs 5.8 mV; at fast_hot_low the tail line takes 12.0 ns. The fade of the
bias cell's wake leg lengthens the tail line's settling: with the leg's pull-down back at l=1u the
bias block's bench gave 8.8 and 50.2 ns at fast_hot_low and fast_hot, but the wake on the grid
segment then took 20.8 ns at fast.
