# Follower gate level at the end of the wake pulse

During the wake pulse the strong switch holds `fgate` at the level of the replica's 25-copy wake
leg. After the pulse only the weak gate XMWK ties `fgate` to the main replica on `fref`, and with the
coupling capacitor it forms a corner of a few MHz. Any error left on `fgate` when the strong switch
opens therefore decays over 100 ns or more, and it reaches `out` with the follower's gain of about
0.85. The wake bench allows 20 mV at `out` from 20 ns after EN.

At two crossings `out` came within 20 mV only after 42.5 ns (fast_hot_low) and 38.2 ns
(fast_mos_wcs), and at the locked fast corner after 23.9 ns. At both crossings `fgate` was released
35 to 40 mV above its final level.

## Causes in the driver

- The wake leg sat above the main replica, by 2.5 mV at fast_hot_low and 4.8 mV at fast_mos_wcs
  (operating point with the leg switched on and off). Its resistor was one rppd 12.5 um wide, which
  the model does not treat as 25 pieces of 0.5 um. The layout already draws 25 separate pieces, and
  with 25 pieces in the schematic the two legs agree within 0.6 mV.
- When the leg switches off, XPWS, XTWP and XTWN (100 um of gate) throw 0.2 to 0.4 V onto their
  output node. That node was `fref`, so the kick passed through XMWK and raised `fgate` by 3 mV at
  fast_hot_low and 7 mV at fast_mos_wcs, within 2 ns after the strong switch had opened.

## Fix

- XRW is 25 instances of the replica's 0.5 um by 24 um piece, as drawn.
- The leg drives its own node `wref`, and only the strong switch (XSWP, XSWN) joins `wref` to
  `fgate`. `fref` carries only the main replica and XMWK. In the layout `wref` has its own Metal3
  line left of the replica column (x = 42.1 um), the strong switch's `wref` bar has moved down to
  y = 19.6 um, and XMWK's source reaches the `fref` line (x = 50.15 um) on a Metal2 line at
  y = 21.6 um. The cell's size and ports are unchanged, and DRC and LVS of the driver are clean.

With pbias, nbias and the amplifier inputs held at their final levels, `out` now settles within
2 mV of its level after the pulse at fast_hot_low and slow_mos_bcs (4.4 and 5.0 ns). Before the fix
the release alone left `out` 5 mV high at slow_mos_bcs.

## Results

Settle of `out` from `signoff sim` of the wake and rewake benches on the schematic, before and after
the fix.

| Corner | wake before (ns) | wake after (ns) | rewake before (ns) | rewake after (ns) |
|---|---|---|---|---|
| typical | 5.49 | 5.52 | 5.43 | 5.44 |
| slow | 9.17 | 9.36 | | |
| slow_cold | 10.26 | 10.47 | 9.62 | 9.80 |
| fast | 23.85 | 7.95 | 36.09 | 19.42 |
| fast_hot_low | 42.50 | 28.52 | 56.92 | 46.46 |
| fast_mos_wcs | 38.18 | 12.20 | | |
| slow_mos_bcs | 7.65 | 9.97 | 7.59 | 7.60 |

The driver bench gives a phase margin of 66.1 degrees at typical and 71.1 degrees at fast_hot_low
(66.3 and 71.3 before). The ac bench gives ceff_150 of 92.5 pF at typical and 60.5 pF at
fast_hot_low (92.3 and 60.4 before).

## What remains

fast_hot_low still misses, and the rest of its error comes from the bias cell, which has not settled
when the 6.7 ns pulse ends there (wake bench, code 4).

- The reference current (node `x`) is still 3.7 % above its final level, and pbias is 16 mV under
  its final 0.414 V. The replica then runs 8 % high, which puts `wref` 17 mV high.
- The tail line `nbias` is 8 mV above its final 0.374 V at the end of the pulse and stays about
  5 mV high afterwards, relaxing only through the weak feed over about 1 us. `drive` therefore steps
  up 12 mV just after the release, which the coupling capacitor passes to `fgate`.

With pbias alone at its final level the bench settles in 4.4 ns at fast_hot_low, and with nbias and
the inputs alone in 6.0 ns.

At slow_mos_bcs the bias error has the opposite sign: pbias is 14 mV high at the end of the 7.7 ns
pulse and `nbias` 5 mV low after it, so `out` is left 19 mV under its level. The driver's own error
used to cancel part of this, so the settle there rose from 7.7 to 10.0 ns and has little margin
until the bias cell settles within its pulse. The small rise at slow and slow_cold comes mostly from
the resistor correction, which the extracted driver, with its 25 drawn pieces, already contained.
