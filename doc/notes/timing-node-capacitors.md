# Capacitors of their own on the wake timing nodes

The wake ramps in the bias cell are set by weak devices charging small nodes. `foot_gate` had only
about 30 fF, the gates of the footer and of XMgn, so its wiring would set the footer's ramp. That
ramp in turn sets the inputs' settling at ff MOS, 1.08 V, 85 C with bcs passives, where the pulse is
shortest, and the enable step at fast. 10 fF on `foot_gate` lengthened its rise by 34 % and lifted
the inputs' common-mode error there from 4.80 to 7.58 mV, against the 5 mV of
inputs_common_mode_hot_low. `head_gate`, `wake_b_local` and `wake_late` carry more gate load but had
no capacitance of their own either.

## Design

Each of the four nodes now has a MOS gate capacitor, since every cap_cmim of the macro must sit in
the capacitor strip beside the load array. Each is tied to the rail that its node moves away from
when the wake starts, so it draws no supply current at the enable, and it is in inversion over the
part of the swing where the node's load switches.

| Node | Capacitor | Driver | 10-90 % time | With 10 fF more |
|---|---|---|---|---|
| `foot_gate`, rise | XMcf, PMOS 4u by 3u on VDD, about 120 fF | XMfp 3.6u by 1u (was 0.4u) | 2.13 ns | +7.1 % |
| `foot_gate`, fall | | XMfn 0.75u by 4u (was 0.15u) | 10.1 ns | +6.2 % |
| `head_gate`, fall | XMch, NMOS 3u by 2u on VSS, about 60 fF | XMgn 0.5u by 0.13u (was 2u) | 1.54 ns | +3.6 % |
| `head_gate`, rise | | XMgp 0.25u by 1u (was 0.15u) | 26.0 ns | +6.1 % |
| `wake_b_local`, fall and rise | XMcb, NMOS 3u by 2u on VSS, about 60 fF | XMbp and XMbn 8u and 4u (were 4u and 2u) | 0.22 ns | +3.2 and +3.6 % |
| `wake_late`, rise and fall | XMcl, PMOS 3u by 2u on VDD, about 60 fF | XMlp and XMln 8u and 4u (were 4u and 2u) | 0.14 and 0.15 ns | +5.9 and +4.1 % |

Before the change the same 10 fF moved these edges by 34 and 38 % (`foot_gate`), 3 and 12 %
(`head_gate`), 7 and 8 % (`wake_b_local`) and 10 and 11 % (`wake_late`). All figures are from the wake
bench at ff, 1.08 V, 85 C (scratch copies of its deck, extracted core, code 3).

XMfp grew with its node, so that the footer's ramp keeps its midpoint (2.47 ns after EN, against
2.53 ns before). Its width is not a trade against the enable step any more, because the footer now
turns on alone: the header follows about 1 ns later (XMgn against XMch), and the footer's current
then goes from the inputs to VSS, not from the supply. The enable step note, "Enable step at ff,
1.32 V, 85 C", gives that change.

## Added capacitance on foot_gate

A capacitor from `foot_gate` to VSS was added only in scratch copies of the benches' decks in the run
folder, with the bias cell before and after the change. Each copy ran the code that the bench's trim
search picks there (code 3), without the search, on the extracted core. The 0 fF runs agree with
`signoff sim` of the benches to the last digit printed.

| Added on `foot_gate` | input_cm_mv, ff 1.08 V 85 C, before | after | enable_step_mv, fast, before | after | enable_step_mv, fast 85 C, before | after |
|---|---|---|---|---|---|---|
| 0 fF | 4.80 | 3.77 | 16.58 | 15.65 | 18.90 | 16.19 |
| 10 fF | 7.58 | 3.67 | 16.34 | 15.68 | 17.61 | 16.20 |
| 20 fF | 12.40 | 3.56 | 16.33 | 15.71 | 17.55 | 16.22 |

Before the change the wiring traded the two rows against each other: the inputs failed by 2.6 mV
with 10 fF, while the slower footer lowered the enable step. Now 20 fF moves the inputs by 0.2 mV
and the enable step by 0.03 mV, and both rows hold with at least 0.8 mV to spare.

## Centring

The inputs_common_mode row holds every corner. With the capacitors and the later header the inputs
settle fully onto the wake tap at slow_cold, which sits a few millivolts under the main tap, and
they read -5.03 mV there (the note "Inputs under the wake tap at slow_cold"). XMwf at 9.5u raises
the wake tap. `signoff sim` of the wake bench (extracted core) then gives the inputs' common-mode
error as below.

| Corner | Before | After |
|---|---|---|
| typical | -1.02 mV | -0.59 mV |
| slow | -3.13 mV | -2.52 mV |
| slow_cold | -4.73 mV | -3.87 mV |
| fast | 3.65 mV | 4.02 mV |
| ff, 1.08 V, 85 C (inputs_common_mode_hot_low) | 4.80 mV | 3.77 mV |
