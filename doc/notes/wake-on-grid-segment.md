# Wake on the grid segment

The wake and re-wake benches feed the macro from a quiet supply (1.2 V through 0.1 ohm). On the
specification's grid segment (100 pF fed through 0.4 ohm and 10 nH), with the EN buffer on the
segment too, `out` took longer than 20 ns to come within 20 mV of its bias. The grid_wake bench
(benches/grid_wake.sp) runs that case at every corner, from the disabled state and after EN lows of
1, 14, 20, 26 and 120 ns, in the rows wake_grid and rewake_grid. The repair under Repair below
brings the wake from the disabled state within 20 ns at every corner, and every re-wake at slow and
slow_cold. At typical the re-wake after the 20 ns low, which ends just before the enable delay, and
at fast the re-wakes after lows of 20 to 120 ns still take over 20 ns, and rewake_grid stays in
signoff/pending (Still open).

`signoff sim` of grid_wake with the design before the repair, extracted core, control and bias
schematic, trimmed code 3 at every corner:

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Wake from the disabled state (ns) | 16.6 | 28.8 | 29.0 | 22.1 |
| Worst re-wake after EN lows of 1 to 120 ns (ns) | 43.9 | 45.2 | 56.7 | 29.5 |
| Supply step on enable from the disabled state (mV) | 11.7 | 14.6 | 13.5 | 15.7 |
| Worst supply step on re-enable (mV) | 37.5 | 35.9 | 39.5 | 36.5 |

## Cause

During the pulse the inputs sit on the wake tap and the follower's gate on its wake leg, so the
amplifier does not act and the grid rings with little damping from the macro's own turn-on
current. When the pulse ends the strong switches let go of whatever the supply is at that instant.
At slow the node was 14 mV low 14 ns after EN, and `inn` kept 8 mV of it. The weak gates take such
an error back over 100 ns and more, so the pair held `drive` 13 to 26 mV low for 40 ns, and the
coupling capacitor passed it to the follower's gate. The tail line, coupled to VDD by its 2 pF
capacitor and fed through 0.5 Mohm, stores the same instant: after a 14 ns EN low at typical the
node was 35 mV low at the end of the pulse and `drive` was still 54 mV low 60 ns after EN.

After an EN low shorter than the enable delay the control block's dip and the full pulse switch
4 to 5 mA on within 4 ns. During the 2 ns dip the core pulls the follower's gate 234 mV towards VDD
(typical, 14 ns EN low), and the pulse then drives `out` about 150 mV under its bias, so the node
moves by 30 to 40 mV and still rings by 30 mV when the pulse ends.

## Where the time goes

We fed the simulated supply current of scratch runs of the grid_wake circuit outside signoff (design
as landed, code 3, the same settling times as the sign-off runs) into a linear model of the segment
with the load's 20 pF added (120 pF, 10 nH, 0.4 ohm), once with the whole current and once with each
block's share. At slow and slow_cold it gives the first dip, about 8 ns after EN, within 0.7 mV of
the simulation:

| Corner | First dip, simulated (mV) | Model, whole current (mV) | Bias cell's share (mV) | Core and control's share (mV) |
|---|---|---|---|---|
| slow | -11.6 | -11.9 | 0.0 | -11.9 |
| slow_cold | -12.7 | -12.0 | +0.2 | -12.2 |

That dip comes from the core and the control block, whose current rises by about 0.9 mA between 4
and 8 ns after EN as pbias comes down. The bias cell's helpers add under 1 mV to it. At typical
and fast the larger current step is the helpers' switch-off at the end of the pulse, from 1.7 to
0.5 mA in the bias cell at typical and from 3.7 to 0.4 mA at fast.

With the loop held open by the pulse the segment keeps its Q of about 23, so the first dip has
decayed by only about a tenth when the pulse ends 13.5 ns after EN at slow. After the pulse the
macro damps the ring with a time constant of 5 to 8 ns, and `out` moves about three times as much as
the node near 145 MHz. From these figures we estimate that the ring alone keeps `out` outside 20 mV
until about 18 ns after EN at slow, which leaves about 2 ns for any level error.

The level errors take more than that. On the quiet supply at slow (same design and code), `drive`
starts to fall from VDD only about 6 ns after EN, once the tail line and the inputs have arrived,
and then settles with a time constant near 2 ns, set by the pair's load with the 1 pF coupling
capacitor (the pair's other output settles by 9 ns). At the end of the pulse it is still about 6 mV
above the pair's other output, and the current through the coupling capacitor holds the wake leg and
the follower's gate 9 mV low. The rest of `drive`'s fall reaches the gate after release, so the gate
comes out 13 mV low and relaxes over 30 ns. On the quiet supply that is within the band. On the grid
the inputs' sample of the ring and the ring itself come on top of it.

At fast the budget is tighter still. With the design as landed the first dip comes about 1.5 ns
after EN (-14.5 mV, the model puts -5.8 mV of it on the bias cell's kicks and edges, -1.9 mV on the
control block's enable edge and -6.3 mV on the core), and the enabled macro damps the segment's ring
there with a time constant near 20 ns (node peaks of +11.1 and +7.5 mV one period apart, 13 and 21
ns after EN, in the run of attempt 14). For `out` to stay within 20 mV from 20 ns on, the node must
ring by under about 5 mV by then, so the first ring may not exceed about 10 mV and no later edge may
add more than a few mV. The gate charge that the bias cell's local wake_b driver draws at the end of
the pulse is about 0.36 pC within 0.2 ns at fast in the run of attempt 13, about 3 mV on the
segment's 120 pF by itself.

So the bias cell alone can move the grid figures but not bring them in with margin. A repair needs
the macro's turn-on current and the pulse's edges shaped over about two grid periods (12 ns), or the
loop closed for the later part of the pulse with a graded release of the follower's gate, and for
re-wakes the follower's gate left alone in the re-arm dip. Each of these changes the drawn core.

## Trial repair, not taken

A bias cell with these changes was run at every corner:

- a trail of 15 to 22 ns after the pulse, in which 4u PMOS switches keep both inputs on the wake tap
  and a 2u NMOS keeps the tail line on the fast node while the amplifier already runs, with the wake
  divider on until the trail ends;
- the cell's holds acting only once the enable has been low for about 2 ns, so the dip does not
  reset the reference, the lines and the tap;
- the cell leg's pull-down at l=4u, so its current falls over about 10 ns after the pulse.

On the grid segment it gave 14.8, 19.9, 20.2 and 13.2 ns from the disabled state and 33.9, 28.2,
45.9 and 27.2 ns for the worst re-wake (`signoff sim` of grid_wake; codes 3, 4, 4 and 3). On the
quiet supply the wake, re-wake, enable step, inputs' error, bias settling, disabled current and
reference loop rows held at the corners run, and at ff, 1.08 V, 85 C the inputs' error fell from
3.78 to 1.37 mV. But in the crossing record at ff, 1.32 V, 85 C the quiet-supply wake rose from
22.5 to 30.2 ns. A listed miss would have grown, so the cell was not changed.

Node voltages at that crossing show why. The reference cell overshoots at the start of the pulse,
so pbias is 16 to 33 mV low 6 to 8 ns after EN and the follower's wake leg holds its gate about
30 mV above its final level when the 8 ns pulse ends. The gate then relaxes through the weak gate
over 30 ns. Before, the tail line came out of the pulse about 4 mV high (the crossing's 54.7 ns
line settling), which held `drive` 8 mV low and hid part of that error. With the line trailed to
its true level the whole error shows. The wake at that crossing needs pbias settled inside the
pulse first.

## Attempts

Scratch decks outside signoff with the grid_wake circuit at fixed codes and only the bias cell
varied unless named, wake from the disabled state unless named:

1. Trail on the inputs alone, with the divider's footer turned on from the trail: 8.5 ns at
   typical and 19.8 ns at slow (code 3), but 50.1 ns after a 14 ns EN low at typical, since the
   tail line kept the ring. The line got its own trail switch.
2. Trail on inputs and line, footer turned on from the trail: 19.4, 20.1 and 20.6 ns at slow,
   slow_cold and fast (code 3), but the divider's current then landed in the grid's first dip and
   the enable step at slow_cold rose from 13.5 to 18.0 mV, over its 17 mV row.
3. A handover leg that copies the driver's 0.5 mA wake leg and ramps off after the pulse: 29.4 ns
   at fast, since it drew 2 mA at the pulse's end.
4. The replicas' hold-offs at l=4u for a slower fall: the enable step at fast and 85 C rose from
   16.3 to 17.7 mV.
5. Trail switches of 5u, 6u and 8u: slow_cold 20.0 to 20.1 ns but slow 26.2 to 26.5 ns (code 4).
6. For the crossing at ff, 1.32 V, 85 C on the quiet supply (30.2 ns with the trial cell): kick
   devices on `cell_n` and the replica gate at 0.5u, 25.0 ns; with those kicks, the pbias replica at half size
   22.9 ns but 28.2 ns on the grid at slow; and no pbias replica 7.9 ns but 21.8 ns on the quiet
   supply at slow; the start-up PMOS XMs at 0.7u, 0.5u and 0.3u, 26.3, 20.0 and 7.1 ns, with the
   quiet wake at slow at 25.7 ns for 0.5u and 63.6 ns for 0.3u; the trial without the line's
   trail switch, 23.5 ns.
7. Stronger start-up detector (XMsd 3u) on the trial cell: the crossing at ff, 1.32 V, 85 C fell
   from 30.2 to 6.3 ns on the quiet supply, but on the grid slow rose from 19.9 to 27.6 ns and fast
   from 13.2 to 21.6 ns (codes 4 and 3).
8. The same with XMs at 2u for an earlier start at slow: 19.7, 21.2 and 15.6 ns on the grid at
   slow, fast and typical, the crossing 22.5 ns, and an enable step of 17.0 mV at fast. With the
   line kick XMrk at 8u as well: 26.8 and 23.5 ns at slow and typical, and an 18.0 mV enable step.
9. A weaker kick on the start-up detector's node (XMsk 0.3u/0.5u): 29.5 ns at the crossing. No kick
   there at all: 6.7 ns at the crossing but 32.7 ns for the quiet-supply wake at slow.
10. `en_b` falling over several ns in the control block (XMenbn 0.5u/1u and 0.5u/2u), landed bias
    cell: 28.7 and 36.1 ns at slow and 28.5 and 28.9 ns at slow_cold, since the driver's current
    follows pbias and not its switches' gates.
11. A trail in the driver as well, on the schematic core and not drawn: after the pulse (8 to 9 ns
    at fast) a 1u PMOS holds the follower's gate to the wake leg, which stays on until the trail
    switch has opened, with the trial cell and a 3u detector. On the grid (code 3) the wake from the
    disabled state took 18.2, 18.1, 14.1 and 17.9 ns at slow, slow_cold, typical and fast, and 7.4
    ns at ff, 1.32 V, 85 C on the quiet supply. The quiet-supply wake took 11.1 and 13.6 ns at slow
    and slow_cold. With the re-arm dip's pull on the follower's gate left as it is, the re-wakes
    after EN lows of 1, 14 and 20 ns at typical took 29.2, 24.6 and 29.6 ns. The same schematic core
    with the landed cells gives 19.4, 26.2, 23.4 and 20.4 ns against 28.8, 29.0, 16.6 and 22.1 ns
    extracted, so the margin has to be shown on the extracted core.
12. The same, with the gate of the driver's pull-up on the follower's gate (XPU) filtered so that a
    2 ns dip does not reach it: the re-wakes after EN lows of 1, 14, 20 and 26 ns took 24.6, 23.9,
    21.6 and 6.5 ns at typical, 7.9 to 17.3 ns at slow and 19.8 to 27.7 ns at fast, with steps of up
    to 34.6 mV on re-enable. The operating point at slow_cold did not converge in that deck, so
    slow_cold was not run.
13. To move the ring's phase we ran the grid segment at 9, 10 and 11 nH (code 3, extracted core).
    The landed design took 35.2, 28.8 and 28.8 ns at slow and 21.6, 22.1 and 22.4 ns at fast, and
    the trial cell 26.6, 27.2 and 20.2 ns at slow, so its 19.9 ns at slow (code 4) above was not a
    margin. With the driver's trail of attempt 11 patched into the extracted netlist and the 3u
    detector, the wake took 18.8 to 19.5 ns at slow and slow_cold, 15.3 to 20.5 ns at typical and
    24.2 to 26.3 ns at fast.
14. The same with the bias cell's local wake_b driver (XMbp) fed from the kick supply, so the
    pulse's end draws its gate charge from the local capacitor. The spike's charge fell from 0.36 to
    0.16 pC, and at 9, 10 and 11 nH the wake took 17.8, 25.1 and 19.4 ns at fast and 15.2, 15.0 and
    20.6 ns at typical, with slow and slow_cold within 0.2 ns of attempt 13.
15. The same, with the bias cell's wake, wake_late and foot_gate drivers also fed from a local 12 pF
    reservoir behind about 1 kohm, switched off while disabled, and the control block's enable
    drivers from a 4 pF reservoir behind about 1 kohm. At fast and 10 nH the largest dip in the
    pulse was -12.8 mV, 3.8 ns after EN, against -14.5 mV 1.5 ns after EN with the design as landed.
    At 9, 10 and 11 nH the wake took 18.8, 19.1 and 19.4 ns at slow, 18.6, 19.0 and 19.3 ns at
    slow_cold, 15.5, 20.2 and 21.0 ns at typical and 18.1, 18.9 and 19.4 ns at fast. Re-wakes and
    the quiet-supply rows were not run. The dip is then the bias cell's helpers turning on, about
    1.5 mA within 3 ns, so their current has to be smaller or ramped over several grid periods.

Attempts 16 to 27 ran in new scratch decks of the grid_wake circuit outside signoff: the extracted
core of the landed layout, control and bias as schematics, code 3, one thread. With the landed
design they give the sign-off run's figures from the disabled state to 0.1 ns (16.6, 28.8, 29.0 and
22.1 ns) and its re-wakes at typical within 0.5 ns. The bias cell's supply was split from the core's
there: at slow the cell draws 1.5 mA in the pulse and 0.2 mA once it has settled, and at fast 2.0 mA
in the pulse, 3.4 mA in the switching at its end and 0.4 mA 4 ns later. Of the quiet-supply rows
only the wake was run, in attempts 17, 21, 23 and 24; the inputs' error, bias settling, quiet
re-wake and disable-step rows were not run for any of attempts 16 to 27.

16. A fade: the leg's split-off pull-down XMwgx at l=6u and the wake divider's footer pull-down XMfn
    at l=12u, so that the cell's current falls from 1.5 to 0.5 mA over about 15 ns after the pulse
    at slow, not within 5 ns. 8.5, 34.9, 28.9 and 14.6 ns at typical, slow, slow_cold and fast at
    10 nH, and 15.7, 35.6, 34.1 and 20.5 ns at 9 nH. Re-wakes at typical after EN lows of 1, 14, 20,
    26 and 120 ns: 43.8, 43.6, 25.9, 16.3 and 16.8 ns. At slow the node was still 16 mV low at the
    end of the pulse, 14 ns after EN, and `drive` 22 mV above its final level, since the tail line
    follows the node; the follower's gate, 14 to 23 mV low, then held `out` 12 to 20 mV low from 30
    to 45 ns.
17. The fade with trails, the driver's part patched into the extracted netlist: a delay of about
    14 ns after the pulse at slow (rppd and cap_cmim, 20 kohm and 0.5 pF), through which 4u PMOS
    switches keep the inputs on the wake tap, a 2u NMOS keeps the tail line on the fast node, the
    wake divider stays on, and a 1u PMOS keeps the follower's gate on the wake leg, whose switches
    are driven from the delay. 8.5, 19.3, 19.7 and 17.0 ns at 10 nH; 23.4, 19.0, 19.3 and 16.6 ns at
    9 nH; 8.5, 19.5, 20.0 and 17.8 ns at 11 nH. The enable step on the segment rose to 17.8 and
    19.5 mV at slow and slow_cold (from 14.6 and 13.5), over the enable step's 17 mV row; the
    divider then turned on from the delay, later than from the pulse, and attempt 19 brings those
    two under 17 mV again. Re-wakes after EN lows of 1, 14, 20, 26 and 120 ns took 35.3, 34.0, 32.9,
    7.5 and 23.7 ns at typical and 30.9, 26.4, 26.8, 20.4 and 19.3 ns at slow. On the quiet supply
    the wake took 11.2 and 10.9 ns at slow and slow_cold (11.3 and 11.0 ns as landed), and 17.1 ns
    at ff, 1.32 V, 85 C with bcs passives (22.5 ns as landed).
18. Attempt 17 with 1.0 pF and 1.9 pF from pbias to VDD, to spread the core's turn-on: 19.4, 27.8,
    22.1 and 15.2 ns, and 84.3 ns, never within 20 mV, 88.6 and 61.0 ns, since pbias settled late.
19. Attempt 17 with the divider turned on at the pulse and held on through the delay, and the park
    switch of the wake tap off while either is active: at 9, 10 and 11 nH 18.7, 19.0 and 19.2 ns at
    slow, 18.9, 19.2 and 19.5 ns at slow_cold and 16.8, 17.8 and 27.4 ns at fast, with enable steps
    of 14.8 and 12.4 mV at slow and slow_cold but 17.2 to 18.2 mV at fast. The operating point at
    typical did not converge in that deck, so typical was not run.
20. A graded release: rppd and cap_cmim ramps of about 20 ns, made from the pulse in the scratch
    deck (not in a cell), take the gates of the strong switches on the inputs and on the follower's
    gate from on to off, the PMOS gates rising and the NMOS gates falling, and a delay of about
    twice that keeps the follower's wake leg on, with attempt 19's cell otherwise. 8.5, 11.0, 10.9
    and 25.7 ns at 10 nH, and 8.5 ns at typical and 10.9 to 11.1 ns at slow and slow_cold at 9 and
    11 nH; but 25.7 to 28.9 ns at fast with an enable step of 21.0 mV there. A faster ramp (20 kohm
    against 40 kohm) gave 23.0 ns at slow and 34.5 ns at fast, a slower one (80 kohm) 60.8 ns at
    fast.
21. Which release matters: the follower's gate graded alone with attempt 19's cell gave 11.0 ns at
    slow, the inputs graded with attempt 17's trail on the follower's gate 18.6 ns. The follower's
    gate graded, the inputs released as landed and only attempt 16's fade in the cell: 8.5, 11.1,
    11.1 and 17.1 ns at 10 nH, 8.5, 11.1, 11.0 and 16.2 ns at 9 nH and 8.5, 11.1, 11.3 and 17.9 ns
    at 11 nH, with enable steps of 11.0, 16.7, 13.0 and 15.9 mV at 10 nH. On the quiet supply 8.6,
    11.2, 10.9 and 6.4 ns, and 8.6 ns at ff, 1.32 V, 85 C with bcs passives (22.5 ns as landed).
    With the leg's delay shorter than the ramp, 32.0 ns at slow, since the gate's switch still
    conducted when the leg let go of wref. Re-wakes after EN lows of 1, 14, 20, 26 and 120 ns still
    missed: 34.3, 33.0, 25.0, 7.5 and 8.5 ns at typical, 11.6, 10.5, 17.3, 12.4 and 26.2 ns at slow,
    30.9, 30.1, 28.4, 27.0 and 26.1 ns at slow_cold and 29.3, 26.4, 4.9, 25.3 and 25.7 ns at fast.
    After the 120 ns low at slow the tail line was 78 mV under its enabled level and the inputs 120
    to 145 mV over it when EN rose, against about 505 mV and 325 mV from the disabled steady state,
    so that wake starts from a different state.
22. Attempt 21 with its ramp made inside the driver, patched into the extracted netlist: the
    driver's own wake node pulls a 40 kohm, 0.5 pF node low at the start of the pulse and lets it
    rise after, that node drives the PMOS switch on the follower's gate, an inverter of it holds the
    leg on, and the NMOS switch and both dummies stay on the pulse. 8.5, 11.0, 10.8 and 17.0 ns at
    10 nH, but an enable step of 17.3 mV at slow. With the cell's local wake_b driver fed from the
    kick supply as in attempt 14: 8.5, 11.0, 10.8 and 16.9 ns at 10 nH, steps of 10.4, 15.2, 11.9
    and 14.6 mV, and 8.4, 11.0, 10.8 and 15.9 ns at 9 nH; at 11 nH 8.5, 11.0 and 10.8 ns but 27.9 ns
    at fast, and a step of 17.2 mV at ff, 1.32 V, 85 C (16.3 mV as landed). The inverter let the leg
    go about 13 ns after the pulse at fast, and the leg's switching kicked pbias by 18 mV and the
    follower's gate by 25 mV. The dummies tied off or put on the ramp changed nothing. The fade with
    XMwgx alone, or with XMfn at l=8u, gave 23.5 to 27.5 ns at typical, slow_cold or fast.
23. Attempt 21's form with attempt 22's cell (the fade, and the local wake_b driver on the kick
    supply), the ramps and the leg's delay still made in the scratch deck: at 9, 10 and 11 nH 8.5 ns
    at typical, 11.1 ns at slow, 11.0 to 11.3 ns at slow_cold and 16.0, 17.0 and 17.8 ns at fast,
    with enable steps of 10.6 to 16.1 mV at the four corners but 17.3 mV at ff, 1.32 V, 85 C, where
    the follower's gate, still held by its switch, falls by 47 mV in the 4 ns after the pulse and
    `out` with it. On the quiet supply 8.6, 11.2, 10.9 and 6.4 ns, and 8.6 ns at ff, 1.32 V, 85 C.
    Re-wakes after EN lows of 1, 14, 20, 26 and 120 ns: 34.3, 32.9, 25.0, 7.5 and 8.5 ns at typical,
    17.6, 10.5, 11.2, 12.4 and 11.0 ns at slow, 31.2, 30.1, 28.3, 26.9 and 25.9 ns at slow_cold and
    29.4, 26.7, 4.8, 25.3 and 25.7 ns at fast.
24. Attempt 23 in a form the drawn core can take: the two ramps come in as two new core pins, made
    in the scratch deck from wake_b as a bias cell would make them; in the driver the PMOS switch
    and the NMOS dummy on the follower's gate take the rising ramp, the NMOS switch and the PMOS
    dummy the falling one, and the inverter that made the driver's wake from wake_b takes the rising
    ramp instead, with its NMOS at w=0.15u l=1u so that it lets the leg go only near the ramp's top.
    In the cell the header's gate pull-down XMgn is at l=0.6u. At 9, 10 and 11 nH: 8.5 ns at
    typical, 11.1 ns at slow, 11.1, 11.3 and 11.4 ns at slow_cold and 15.7, 16.8 and 17.7 ns at
    fast, with enable steps of 11.3 to 16.5 mV, and at ff, 1.32 V, 85 C 18.0 ns and a step of
    16.7 mV (16.3 mV as landed; 17.2 mV with the driver's inverter as it is, 27.5 ns at fast at
    11 nH). On the quiet supply 8.6, 11.2, 10.9 and 6.4 ns, and 8.6 ns at ff, 1.32 V, 85 C. Re-wakes
    after EN lows of 1, 14, 20, 26 and 120 ns: 34.0, 32.6, 24.9, 7.6 and 8.5 ns at typical, 17.8,
    16.1, 16.7, 13.0 and 11.0 ns at slow, 31.0, 29.8, 28.0, 26.9 and 26.0 ns at slow_cold and 36.1,
    19.9, 4.9, 33.3 and 33.6 ns at fast. At slow_cold after the 120 ns low the tail line stood at
    0.44 V and the inputs at 0.91 V when EN rose, the pulse ended with the node 16.5 mV low, and
    while the ramp was still releasing the node rang on with alternating peaks of 10.5, 10.4, 7.1
    and 5.8 mV, so `out` stayed outside 20 mV until 26 ns.
25. Attempt 24 with the control block's dip given to the pulse generator alone: the control block
    drives the core's enable from its enable delay only, without the dip, and a new core pin carries
    the dipped enable to the pulse generator's inputs, patched into the extracted netlist. Re-wakes
    after EN lows of 1, 14, 20, 26 and 120 ns: 8.4, 24.4, 24.6, 7.5 and 8.4 ns at typical, 7.8,
    12.0, 12.2, 10.3 and 10.9 ns at slow, 12.8, 28.8, 11.2, 10.7 and 25.7 ns at slow_cold and 5.5,
    19.9, 20.2, 33.7 and 33.6 ns at fast; the wake from the disabled state 8.4, 11.0, 11.2 and
    16.8 ns. With the dip, after a 1 ns low at typical the macro's current fell from 2.4 to 0.5 mA
    for 2 ns and then rose to 5 mA, moving the node by +18 and -31 mV. After the 120 ns low at fast
    the inputs stood at 1.19 and 1.17 V and the tail line at 0.30 V when EN rose, the pulse ended
    with the node 21 mV low, and the node then rang with peaks of 14.2, 11.3, 7.6 and 6.9 mV while
    the ramp, slowest to release at fast, was still letting the follower's gate go.
26. Attempt 25 with ramps that end sooner, 30 and 25 kohm against 40 kohm: the re-wakes still missed
    at typical, slow_cold and fast, by 21.5 to 33.0 ns, and with 25 kohm also at slow after the
    120 ns low (22.5 ns); with 30 kohm the wake from the disabled state took 23.3 ns at fast.
27. Attempt 25 with the bias cell's holds on the cell, the mirror, the fast node and the tail line
    (XMcg, XMcn, XMnx, XMtx) taken from an inverse of en instead of en_b, so that they act only once
    the enable delay has passed: re-wakes after EN lows of 1, 14, 20, 26 and 120 ns took 8.4, 6.1,
    7.3, 7.6 and 8.4 ns at typical and 7.8, 12.0, 12.1, 12.2 and 10.9 ns at slow, but 12.8, 28.8,
    28.4, 10.5 and 25.8 ns at slow_cold and 5.5, 18.4, 24.2, 33.8 and 33.6 ns at fast. At slow_cold
    after the 14 ns low `out` stood 103 mV above its bias when EN rose, since en_b had ramped the
    driver's source down, and en_b's fall then switched the source back on within 1 ns beside the
    pulse's helpers, so the node rang by 22 to 24 mV and still by 9 mV 27 ns after EN.

Attempts 28 to 37 ran on the drawn core. Attempt 28 is `signoff sim` of grid_wake at the four
corners; the others ran in scratch copies of those decks (the sign-off run's extracted core, with
the control and bias cells swapped for the variant, code 3, one thread). Re-wakes are listed after
EN lows of 1, 14, 20, 26 and 120 ns.

28. Attempts 24, 25 and 27 drawn: the driver's gate lanes renamed to rel_b and rel, a port for rel,
    the wake leg's inverter NMOS drawn at 0.15u/1u, the core's pins en_arm, rel_b and rel, and the
    ramps (40 kohm, 0.5 pF), fade, kick-fed wake_b driver and delayed holds in the bias cell. From
    the disabled state 8.4, 11.0, 11.2 and 16.5 ns at typical, slow, slow_cold and fast. Re-wakes:
    7.4, 6.2, 7.4, 7.7 and 8.4 ns at typical; 6.9, 12.0, 12.1, 12.2 and 11.0 ns at slow; 11.8, 29.0,
    28.7, 10.1 and 25.9 ns at slow_cold; 4.5, 18.2, 20.1, 25.0 and 25.4 ns at fast. At slow_cold
    at the end of the 14 ns low en_b had risen to 0.73 V of 1.08 V and te0 had fallen to 0.13 V;
    EN's rise switched both back within 1 ns, the supply current rose from 0.9 to 3.4 mA and
    the node rang by up to 27 mV through the pulse.
29. The re-enable of the source ramped or avoided, with attempt 28's ramps: en_b's pull-down at
    0.3u/2u gave 11.8, 12.1, 11.5, 10.3 and 26.2 ns at slow_cold but 4.5, 4.8, 24.2, 33.2 and
    33.5 ns at fast. The trim enables taken from the delayed enable: 28.6 and 28.8 ns at slow_cold
    after the 14 and 20 ns lows. The trim enables and en_b both from the delayed enable, so that the
    macro stays on through a low shorter than the delay: 11.7, 11.8, 11.7, 23.3 and 25.8 ns at
    slow_cold and 7.3, 4.4, 4.6, 24.2 and 33.3 ns at fast.
30. Ramps of 80 kohm and 0.25 pF instead of 40 kohm and 0.5 pF, so that both capacitors fit the
    strip beside the array: from the disabled state 8.5, 11.1, 11.3 and 6.3 ns; worst re-wakes 8.5,
    12.4, 28.8 and 21.6 ns.
31. Attempt 30 with en_b's pull-down at 0.3u/1u: from the disabled state 8.5, 11.1, 11.3 and 6.3 ns.
    Re-wakes: 7.4, 6.3, 7.6, 7.8 and 8.5 ns at typical; 6.8, 12.3, 12.5, 8.2 and 11.1 ns at slow;
    11.9, 12.4, 12.4, 10.2 and 10.6 ns at slow_cold; 4.4, 7.9, 20.7, 21.6 and 21.7 ns at fast. With
    the pull-down at 0.3u/2u the 120 ns low at slow_cold took 25.9 ns. This is the design kept.
32. Attempt 31 with the wake tap's park switch XMwk gated by foot_gate, so that it cannot draw
    current through the fading footer: 20.8, 21.6 and 21.7 ns at fast after the 20 to 120 ns lows,
    and 25.3 ns at slow_cold after the 120 ns low.
33. Attempt 31 with the enable's output pull-up weakened, so that the tail switches come on over a
    few ns: at 2u/1u the 26 and 120 ns lows at fast took 10.4 ns but the 20 ns low 21.9 ns, and the
    26 and 120 ns lows at slow_cold 26.9 and 26.4 ns; at 3u/1u (two fingers) 7.6 and 7.7 ns at fast
    after the 26 and 120 ns lows but 26.0 and 26.2 ns at slow_cold, and a grid step of 17.1 mV at
    slow on enable from the disabled state; at 1u/1u 20.4, 27.1 and 18.8 ns from the disabled state at fast, slow and slow_cold; at
    4u/0.5u (two fingers) no change at fast.
34. Attempt 31 with the trim enables' pull-ups at 0.5u/1u, so that the trimmed segments come on more
    slowly: no change at fast (20.7 to 21.8 ns), and 23.2 and 24.5 ns at typical after the 14 and
    20 ns lows.
35. Attempt 31 on the quiet-supply rows (`signoff sim` of wake, rewake, droop and bias_block at the
    four corners, and droop at ff, 1.32 V, 85 C): every row held. In the crossing record
    (`make crossings`) the wake at ff, 1.32 V, 85 C took 8.4 ns (22.5 ns before the repair), but the
    inputs' common-mode error at ss MOS, 1.08 V, 85 C with bcs passives rose from 3.58 to 8.05 mV,
    against 5 mV: the header of the wake divider, turned on later by its gate pull-down XMgn at
    l=0.6u, left the inputs short of the wake tap when that corner's 9.2 ns pulse ended.
36. The wake at that crossing with one change of attempt 31 undone at a time: XMgn at l=0.13u
    4.16 mV, at 0.3u 4.37 mV, at 0.4u 5.19 mV; the footer's pull-down XMfn at l=4u 6.54 mV; the local
    wake_b driver on VDD 7.61 mV; the leg's pull-down XMwgx at l=1u 8.02 mV. On the grid at 10 nH with
    XMgn at 0.13u the wake took 8.5, 11.1, 11.3 and 6.3 ns from the disabled state and the worst
    re-wake 24.0, 11.7, 12.1 and 21.7 ns at typical, slow, slow_cold and fast; 0.3u gave the same
    within 0.1 ns at typical, slow and fast. The 24.0 ns at typical follows the 20 ns low (7.6 ns
    with 0.6u), which ends 0.8 ns before the enable delay at typical, so en stays high and the pulse
    runs on the enabled macro; `out` rang to 20.1 mV under its bias 24 ns after EN, against 17.1 mV
    with 0.6u.
37. With XMgn at l=0.13u the whole sign-off run gave 17.30 mV for the enable step at ff, 1.32 V,
    85 C, over its 17 mV row (16.65 mV with 0.6u, 16.3 mV before the repair). The step there
    (`signoff sim` of droop) and the inputs at ss MOS, 1.08 V, 85 C with bcs passives (wake bench)
    against XMgn's length: 0.25u 17.23 and 4.11 mV, 0.3u 17.12 and 4.37 mV, 0.35u 16.99 and
    4.74 mV, 0.4u 5.19 mV, 0.6u 16.65 and 8.05 mV. XMgn is kept at 0.35u, where both rows hold, by
    0.01 and 0.26 mV. On the grid at 10 nH it gave 8.5, 11.1, 11.2 and 6.3 ns from the disabled
    state and worst re-wakes of 23.9, 11.8, 12.1 and 21.7 ns.

In attempts 16 to 19 the core's current at slow rises by about 0.8 mA between 5 and 8 ns after EN,
and the cell's by 0.4 to 0.9 mA more, which rings the segment by 13 to 17 mV while the pulse holds
the loop open, and the fade and trails leave 0 to 1.3 ns of margin at slow and slow_cold, and miss
at 9 nH at typical (attempt 17) and at 11 nH at fast (attempt 19). Attempts 20 to 24 show that the
larger part of the miss is the abrupt release of the follower's gate: released over a ramp, with its
wake leg held until the switch is off, the wake from the disabled state at slow and slow_cold is
about 11 ns at every inductance tried, the ring notwithstanding. At fast the switch stays partly on
longest, so both polarities need their ramp and the leg must be held for about twice the ramp
(attempts 21 and 23); a shorter hold let the leg go with a kick on pbias (attempt 22). Attempt 24 is
the nearest candidate: it meets 20 ns from the disabled state at every corner and inductance run,
keeps the quiet-supply wake and this circuit's enable steps under their rows in the runs made, and
needs in the drawn core only two pins, the lanes of the driver's two gate nets renamed and extended
to them, and one inverter resized; the ramps themselves (two rppd and cap_cmim delays) go in the
bias cell. It leaves the re-wakes, which start from another state. Giving the dip to the pulse
generator alone (attempt 25) mends the re-wakes after a 1 ns low, and the bias cell's holds acting
only after the enable delay (attempt 27) bring typical and slow in; at slow_cold and fast the
re-wakes after lows of 14 to 120 ns still miss, in the runs looked into from a state part of the way
to the disabled one and with en_b switching the driver's source back on in one step. A ramp that
ends sooner moves these misses about rather than removing them (attempt 26). So what remained to be
designed after attempt 27 was a defined state at every rising EN and a source that comes back on over
a grid period or more, with the release of attempt 24 after it; attempts 28 to 37 take that up.

Changes that moved the quiet-supply wake by under 1 ns moved the grid figures by up to 8 ns in
either direction, because they shift the phase of the ring at the end of the pulse.

Re-wake, typical, EN lows of 14 and 26 ns (code 3): 44.0 and 24.1 ns with the cell before the repair; 34.2
and 15.2 ns with the trail; 32.3 and 5.5 ns with the hold filter added; a dip shortened to 0.5 ns
left `out` outside 20 mV for the whole 60 ns window after the 14 ns low; `en_b` falling over
several ns changed nothing (34.2 and 14.6 ns).

## Repair

The design kept is attempt 31 with the header's gate pull-down XMgn at l=0.35u (attempt 37):

- Bias cell: two ramps from wake_b, 80 kohm rppd and 0.25 pF cap_cmim each, `rel_b` rising and `rel`
  falling over about 20 ns after the pulse, each pulled to its pulse level at the pulse's start by a
  MOS switch and its capacitor on the rail it rests on; the wake leg's split-off pull-down XMwgx at
  l=6u and the wake divider footer's pull-down XMfn at l=12u, so the helpers fade over about 15 ns;
  the local wake_b driver fed from the kick supply; XMgn at l=0.35u; the holds on the cell, the
  mirror, the fast node and the tail line from an inverse of en, after the enable delay. The two
  capacitors have places kept in the strip beside the array.
- Driver: the strong switch on the follower's gate and its dummies take `rel_b` and `rel`; the wake
  leg's inverter takes `rel_b`, with its NMOS at 0.15u/1u, so the leg lets go once the switches are
  off.
- Control: the re-arm dip goes to `en_arm`, which only the pulse generator and the latch take; en is
  squared from the enable delay alone; en_b's pull-down is 0.3u/1u, so the driver's source comes
  back on over several ns.
- Core: pins `en_arm`, `rel_b` and `rel`, drawn and LVS-clean.

From one `signoff run signoff/coupledecap.toml` on this design (extracted core, code 3 on the grid
segment at every corner):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Wake from the disabled state, grid segment (ns) | 8.5 | 11.1 | 11.2 | 6.3 |
| Worst re-wake after EN lows of 1 to 120 ns, grid segment (ns) | 24.0 | 11.8 | 12.1 | 21.7 |
| Supply step on enable from the disabled state (mV) | 11.7 | 15.0 | 13.7 | 16.1 |
| Worst supply step on re-enable (mV) | 22.1 | 17.0 | 23.9 | 24.9 |
| Wake, quiet supply (ns) | 8.6 | 11.0 | 11.5 | 6.4 |
| Worst re-wake, quiet supply (ns) | 8.6 | 10.8 | 11.3 | 6.4 |

The enable step at ff, 1.32 V, 85 C is 16.99 mV and the inputs' common-mode error 1.0 to 4.2 mV at
the four corners, from the same run. In the crossing record (`make crossings`) the wake at ff,
1.32 V, 85 C takes 8.4 ns (22.5 ns before) and the inputs' error at ss MOS, 1.08 V, 85 C with bcs
passives is 4.74 mV; the tail line's settling there rose from 54.7 to 57.0 ns at ff, 1.32 V, 85 C and
from 8.95 to 12.0 ns at ff, 1.08 V, 85 C, both listed misses in signoff/pending.

## Still open

Two re-wakes on the grid segment still take over 20 ns, and rewake_grid stays in signoff/pending.

- At typical the 20 ns EN low ends 0.8 ns before the enable delay (20.8 ns), so en stays high and
  the full pulse runs on an enabled macro: the inputs go to the wake tap, the supply current rises
  from 1.4 to 5.3 mA within 3 ns, the node rings by up to 17 mV and `out` reaches 20.1 mV off its bias 24 ns
  after EN (attempt 36's run). After such a low only the driver's source has ramped down, so what is
  left to design is a re-arm that restarts the source without the bias cell's helpers.
- At fast the lows of 20, 26 and 120 ns outlast the enable delay (14.7 ns). The tail line, held only
  weakly so that its capacitor does not damp the disabled grid, still stands at 0.31 to 0.44 V when
  EN rises, and the tail's current switches on with en within 1 ns: in attempt 31's runs the supply
  current stepped from 0 to 2.3 to 2.7 mA in the first ns, against 1.6 mA from the disabled steady
  state, and the node dipped by 19.6 to 22.5 mV against 14.6 mV. The enabled macro damps the ring at fast
  with a time constant near 20 ns, so `out` stays outside 20 mV until 20.7 to 21.7 ns. A slower
  enable edge mends fast but moves the miss to slow_cold (attempt 33), so what is left to design is a
  tail turn-on that follows the line's own state, or a line discharged within the enable delay
  without a strong hold across its capacitor.
