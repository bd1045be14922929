# Enable step at ff, 1.32 V, 85 C

The droop bench's enable step was 18.90 mV at the fast corner at 85 C on the extracted core, against
the 17 mV of the enable_step row, and 16.58 mV at the fast corner itself (`signoff sim` of the droop
bench, code 3 at both). The four corners never ran the fast devices hot, so the row missed this
case. A second row, enable_step_hot, now holds the fast corner at 85 C.

## Cause

A scratch copy of the droop deck at fast and 85 C gave each block of the macro, and each group of
devices in the bias cell, its own 0 V source on VDD. Each group's current, passed through the grid
segment's impedance, gives its share of the dip, and the shares add up to the simulated dip within
1 mV. At the dip, 2.5 to 2.8 ns after EN, the bias cell made about 12.5 mV of it and the core about
9 mV, while the control block gave back 2 mV.

- The wake divider's header turned on within about 0.5 ns, once the footer's gate had passed
  threshold, so the divider's supply current stepped by 0.5 mA at 2 to 2.5 ns (3 mV of the dip).
- The line replica, the cell's wake leg and the pbias replica made about 7 mV of the dip. The
  replica gate's kick (XMrgk1) started all three inside the kick, and the pbias kick (XMpk)
  started the driver's source current with them.
- The tail and driver currents follow nbias and pbias, which settled 3 ns after EN at fast, far
  inside their 8 ns rows.

At 85 C the thresholds are lower, so the footer, the replicas and the tail all start sooner than at
-20 C and their steps pile up in the first quarter period of the grid's ring (1.7 ns).

## Fix

- The header turns on about 1 ns after the footer. XMgn is 0.5u against the new capacitor on
  `head_gate` (XMch). While only the footer conducts, the divider pulls the inputs down from VDD to
  VSS and draws nothing from the supply, and it pulls them faster, with no upper arm against it. The
  divider's 0.8 mA from the supply then lands after the grid's first dip.
- The replica gate follows `cell_p` with no kick of its own, and pbias has no kick. The wake
  replicas still take both lines down inside the pulse.
- XMwf at 9.5u re-centres the inputs' common-mode error, which the faster settling had moved (the
  note "Inputs under the wake tap at slow_cold").

The line kick (XMrk) stays at 4u. It sets the wake at the slow corners far more than the enable step.

## Attempts

Scratch copies of the droop deck at fast (both temperatures) and of the wake deck at ff, 1.08 V,
85 C, slow and slow_cold, extracted core, at the code that the benches' trim search picks there (3
at fast, 4 at the slow corners), without the search; the tail line's settling comes from a scratch
copy of the bias block deck at slow_cold. Each line adds to the one above unless it says otherwise.

| Change | Enable step, fast | Enable step, fast at 85 C | Inputs, ff 1.08 V 85 C | Other |
|---|---|---|---|---|
| as built | 16.57 mV | 18.91 mV | 4.80 mV | |
| header later, XMgn 0.3u, no capacitor | 16.66 mV | 18.22 mV | 2.55 mV | |
| and XMrk 2u | 16.57 mV | 16.86 mV | 2.44 mV | tail line at slow_cold 7.66 ns (7.29 before); not kept |
| timing-node capacitors instead, XMgn 1u, XMfp 2.8u | 16.68 mV | 17.81 mV | 3.54 mV | inputs at slow_cold -5.01 mV |
| and no replica gate kick | 15.98 mV | 16.66 mV | 3.54 mV | |
| and no pbias kick | 15.62 mV | 16.14 mV | not run | wake at slow 15.40 ns, at slow_cold 11.38 ns |
| and XMrk 3u | 15.54 mV | 15.65 mV | 3.46 mV | wake at slow_cold 14.73 ns; not kept |
| XMrk back at 4u, XMfp 3.6u, XMgn 0.5u, XMwf 9.5u | 15.69 mV | 16.28 mV | 3.77 mV | inputs at slow_cold -3.84 mV |
| and XCg 74 fF, kept (the note "Phase margin of the bias cell's reference loop") | 15.65 mV | 16.18 mV | 3.77 mV | |

The timing inverters' size made no difference. With 6u and 3u drivers and 30 fF capacitors on
`wake_b_local` and `wake_late` the step at fast and 85 C was 16.21 mV, against 16.28 mV.

## Result

`signoff sim` on the extracted core (bias and control schematic):

| Figure | Run | Before | After | Row |
|---|---|---|---|---|
| enable_step_mv | droop, fast | 16.58 | 15.65 | at most 17 |
| enable_step_mv | droop, fast at 85 C | 18.90 | 16.19 | at most 17 |
| disable_step_mv | droop, fast and fast at 85 C | 9.96 and 6.93 | 9.95 and 6.76 | at most 17 |
| input_cm_mv | wake, ff 1.08 V 85 C | 4.80 | 3.77 | at most 5 |
| settle_ns | wake, fast | 8.44 | 8.56 | at most 20 |
| settle_ns | wake, slow | 14.67 | 16.08 | at most 20 |
| settle_ns | wake, slow_cold | 11.10 | 14.99 | at most 20 |
| settle_ns | rewake, fast, slow and slow_cold | 5.91, 12.06 and 11.96 | 6.28, 16.93 and 12.82 | at most 20 |

The wake at the slow corners is longer. There `out` leaves the pulse 18 to 20 mV under its bias and
creeps back (the note "Follower gate level at the end of the wake pulse"), so a small change in
where the inputs and the lines end up moves the time at which `out` enters its 20 mV band by a few
ns. The worst rewake case is the EN low of 25 ns at slow, close to the enable delay there, which
rose from 12.06 to 16.93 ns. It is still 3 ns inside its row, but it is now the figure with the
least margin that this change touched.

The runs above were made on the first drawn core. On the core redrawn under its array, the sign-off
run (`signoff run signoff/coupledecap.toml --only spec`) gives 15.72 mV at fast and 16.32 mV at
fast and 85 C, and 3.78 mV on the inputs at ff, 1.08 V, 85 C.
