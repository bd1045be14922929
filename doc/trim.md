# Trim flow

The three trim bits (TRIM0..TRIM2, static, at VDD levels) scale the pair's tail and the driver's
source together, I = I_unit (8 + code). We trim every part to an enabled current of 2.4 mA at
1.2 V and 27 C, and the specification holds the trimmed current at 2.16 to 2.64 mA there. The
search is benches/trim_search.inc. The tester model (coupledecap/tester.py, bench `trim`) runs it
in one ngspice session, and every bench that runs the macro enabled runs it first on its own draw.

## Measurement

Each tester measurement is one 120 ns transient at 1.2 V and 27 C, with the macro's supply current
averaged from 80 to 120 ns. The idle current is taken once per part with EN held low throughout,
and the enabled current at a code with EN rising at 5 ns. The trimmed figure is the enabled minus
the idle current. In the tester model the EN buffer is supplied outside the measured branch.

## Search

The bits are found by successive approximation, MSB first. Starting from code 0 we add 4, then 2,
then 1, and keep each bit when the current at the trial code is at most 2.4 mA. This leaves the
largest code whose current does not exceed 2.4 mA. The last rejected trial is always that code plus
one, so both codes that bracket 2.4 mA have been measured when the approximation ends. Code 0 is
never a trial, so it takes an extra run when all three trials are rejected. At code 7 no trial is
rejected and code 7 is kept. Otherwise the nearer of the two bracketing codes is picked, and a tie
goes to the lower code.

| Measurement | Transient runs |
|---|---|
| Idle current, EN low | 1 |
| Trial codes (4, then 2 or 6, then an odd code) | 3 |
| Code 0, only when every trial exceeds 2.4 mA | 0 or 1 |
| One part | 4 at least, 5 at most |

The tester model adds a sweep of all eight codes (8 runs), and its drift mode (bench `trim_drift`)
two runs at each of nine supplies and temperatures. Both are characterisation, not production test.

## Resolution

With the ideal scaling one step is I_unit, about 1/(8 + code) of the current at that code (12.5 %
at code 0, 9.1 % at code 3, 6.7 % at code 7). Picking the nearer code leaves at most half a step,
so near 2.4 mA the error is within 0.15 mA at code 0, 0.11 mA at code 3 and 0.08 mA at code 7, all
inside the 0.24 mA that the limit allows. The measured steps are smaller, 0.181 to 0.188 mA, because
about 0.35 mA of the enabled current does not scale with the code (a straight-line fit to the sweep
below). The half step is then at most 0.094 mA, or 3.9 % of 2.4 mA.

The sweep below comes from `signoff sim signoff/coupledecap.toml trim --corner typical --samples 0`
on the extracted core, with control and bias as schematics. Its search tried codes 4, 2 and 3 and
picked code 3 at 2.3872 mA. The steps run from 10.27 % (code 0 to 1) down to 6.18 % (code 6 to 7).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Enabled minus idle current (mA) | 1.8275 | 2.0152 | 2.2015 | 2.3872 | 2.5721 | 2.7551 | 2.9372 | 3.1186 |

## Over the corners

The corner report (`make corners`, 30 fixed-seed mismatch samples at each process corner, extracted
core, section Trim codes) gives this code distribution:

| Corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 0 | 29 | 1 | 0 | 0 | 0 |
| slow | 0 | 0 | 0 | 9 | 21 | 0 | 0 | 0 |
| fast | 0 | 0 | 7 | 23 | 0 | 0 | 0 | 0 |

No sample ended at code 0, so every sample was trimmed in four runs. The same report gives the
trimmed current at the trim point and, with the code held, over 1.08 to 1.32 V and -20 to 85 C:

| Corner | At 1.2 V, 27 C (mA) | Least over supply and temperature (mA) | Greatest (mA) |
|---|---|---|---|
| typical | 2.334 to 2.489 | 1.990 | 2.811 |
| slow | 2.315 to 2.484 | 1.920 | 2.828 |
| fast | 2.305 to 2.489 | 1.973 | 2.810 |

Every sample meets 2.16 to 2.64 mA at the trim point. Over supply and temperature the trimmed current
leaves that window by up to 0.24 mA (1.92 mA at slow), which the specification does not hold.
