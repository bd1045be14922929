# Phase margin of the bias cell's reference loop

The reference cell (XMn1, XMn2, XMp1, XMp2, XRs, XCg) is a feedback loop. The follower XMn2 forces
the sense device's gate-source voltage onto XRs, and the mirror XMp1 returns the branch current to
`g`, where XCg sets the dominant pole. Its comment claimed more than 60 degrees at every corner,
which no bench showed.

## Bench

The reference_loop bench (`python3 -m coupledecap.refloop`) takes the bias cell from the netlist that
signoff writes for the run, renames it, and moves XMn2's gate to a port of its own. The test signal
enters that gate through 1 F, and 1 kH from `g` closes the loop at DC. A copy of XMn2 with its gate
on `g`, and its drain and source held at XMn2's own drain and source voltages by unity-gain sources,
keeps the follower's gate load on `g`, so the break does not lighten the node that sets the pole.
The cell is enabled with the wake pulse off and its outputs loaded as in the bias block bench. The
bench prints the return ratio's phase margin and crossover, its low-frequency gain, and the
reference's voltage on XRs, and it fails if that voltage shows the cell in its zero-current state.

## Figures

`signoff sim` of the reference_loop bench (bias schematic), phase margin and crossover:

| Corner | XCg 54 fF (as built) | XCg 74 fF (kept) |
|---|---|---|
| typical | 56.5 degrees, 146 MHz | 62.2 degrees, 119 MHz |
| slow | 64.2 degrees, 98 MHz | 69.3 degrees, 80 MHz |
| slow_cold | 66.0 degrees, 145 MHz | 70.6 degrees, 119 MHz |
| fast | 50.1 degrees, 203 MHz | 56.3 degrees, 167 MHz |
| fast at 85 C | 58.9 degrees, 111 MHz | 64.5 degrees, 91 MHz |

With the gate load left off `g` the design review had read 55.3, 63.8, 65.9, 48.0 and 56.4 degrees.
Keeping the load adds 1 to 2 degrees. The low-frequency loop gain is 18.5 dB (slow_cold) to 26.1 dB
(fast).

## Change

Typical was under 60 degrees, so XCg went from 6u by 6u to 7u by 7u (one cap_cmim, 74 fF). At typical
and fast 8u by 8u gave 66.8 and 61.4 degrees and 10u by 10u 73.8 and 69.2 degrees, but each step
slows the cell's start in the wake pulse. With 8u by 8u the tail line at slow_cold settled after
7.56 ns and pbias after 7.18 ns (scratch copy of the bias block bench), against 7.39 and 7.05 ns with
7u by 7u, and the wake at slow rose from 16.1 to 16.9 ns.

The rows reference_stability (every corner) and reference_stability_hot (fast at 85 C) hold the
margin at 45 degrees or more. The bias block bench (`signoff sim`, bias schematic) gives these
settling times of the tail line and pbias after enable, against 8 ns. The after column includes
the changes for the enable step and the timing nodes' capacitors, which were made together.

| Corner | nbias_settle_ns, before | after | pbias_settle_ns, before | after |
|---|---|---|---|---|
| typical | 4.70 | 4.77 | 4.54 | 4.83 |
| slow | 6.88 | 6.89 | 6.82 | 7.09 |
| slow_cold | 7.29 | 7.39 | 6.69 | 7.05 |
| fast | 3.26 | 3.33 | 2.80 | 3.17 |

The bias_startup bench gives pbias within 2 % of final 980.7 us (slow_cold) and 987.6 us (fast)
after the start of the 1 ms ramp (980.2 and 987.7 us before), against the row's 1010 us.
