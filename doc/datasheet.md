# CoupleDecap datasheet

CoupleDecap is an active decoupling capacitor for the 1.2 V digital supply of IHP SG13G2. A
20 pF cap_cmim load has its top plate on VDD, and its bottom plate is driven with the inverted,
amplified supply noise, so the supply grid sees 82 to 97 pF at 150 MHz over the corners (at least
40 pF is asked; extracted core, sign-off run under Summary over corners).
A designed phase lag turns part of the boost into loss, which damps the grid's resonance. With EN
low the macro is a plain 20 pF decap that draws under 5 uA. From the disabled state it wakes within
20 ns of EN at the four sign-off corners, on a quiet supply and on the specification's grid segment,
and on a quiet supply at every crossing of the crossing record; on the grid segment some re-wakes
after a short EN low still take up to 24.0 ns (Open items).

Every figure below names the run that made it and whether it comes from the extracted layout of
the core, the schematic or the Verilog-A model. In every transistor run the control and bias
blocks are schematics beside the core, with estimated wire loads, since only the core is drawn. The typical tables and plots of `make results`, the corner report,
the droop steps and the currents by code were made on the first drawn core, before it was redrawn under its array and before the bias cell's
repairs for the enable step and the reference loop; they are remade with the whole macro and stand
in signoff/pending until then. The model's sweeps and frames rest on the block schematics, which
did not change.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, the load's top plate |
| VSS | ground | ground, the driver's sink and the gating switches' return |
| EN | input | high enables the boost, low leaves a plain 20 pF decap; drive it from an sg13g2 standard-cell buffer |
| TRIM0, TRIM1, TRIM2 | input | static binary trim code (TRIM0 the LSB), VDD levels, set by the tester |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Enabled supply current after trim | 2.4 mA nominal at 1.2 V and 27 C (2.16 to 2.64 mA) |
| Disabled supply current | under 5 uA at 1.32 V and 85 C on fast MOS |
| EN low between bursts | any length; every rising EN after a low of about 0.3 ns or more gets a full wake |
| Trim | once per part at test, then static |

The macro needs no external bias or reference. The core is 162.6 by 121.6 um (19,766 um2), with
every block under the load array. Control and bias are not drawn yet; their places under the array
and in the capacitor strip are kept free.

## Summary over corners

From one `signoff run signoff/coupledecap.toml` on this design, with the core extracted
from its layout under the load array. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with the passives at their
matching corner. Every part is trimmed first by the tester's search at 1.2 V and 27 C.

| Figure | typical | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| C_eff at 150 MHz (pF) | 85.6 | 87.4 | 97.1 | 81.7 | at least 40 |
| Peak grid impedance reduction (dB) | 15.6 | 16.2 | 16.1 | 15.2 | at least 6 |
| Damping ratio of the grid ring | 0.138 | 0.167 | 0.157 | 0.121 | at least 0.03 |
| First droop reduction, 4 mA step (%) | 21.2 | | | | at least 8 (typical only) |
| Wake, EN to `out` within 20 mV, quiet supply through 0.1 ohm (ns) | 8.6 | 11.0 | 11.5 | 6.4 | at most 20 |
| Wake, EN to `out` within 20 mV, grid segment (ns) | 8.5 | 11.1 | 11.2 | 6.3 | at most 20 |
| Re-wake after an EN low of 1 to 400 ns, worst, quiet supply through 0.1 ohm (ns) | 8.6 | 10.8 | 11.3 | 6.4 | at most 20 |
| Re-wake after an EN low of 1 to 120 ns, worst, grid segment (ns) | 24.0 | 11.8 | 12.1 | 21.7 | at most 20 |
| Supply step when EN rises from the disabled state (mV) | 11.7 | 15.0 | 13.7 | 16.1 | at most 17 |
| Supply step when EN rises after an EN low of 1 to 120 ns, worst (mV) | 22.1 | 17.0 | 23.9 | 24.9 | |
| Supply step when EN falls (mV) | 9.3 | 6.1 | 8.2 | 9.2 | at most 17 |
| Model against the extracted macro at 150 MHz (%) | 2.8 | 1.6 | 3.0 | 3.5 | at most 15 |

The grid-segment rows and the step after an EN low come from the grid_wake bench of the same run
(extracted core, code 3 at every corner), with the macro and its EN buffer on the segment. Its
re-wakes after EN lows of 1, 14, 20, 26 and 120 ns take:

| EN low (ns) | 1 | 14 | 20 | 26 | 120 |
|---|---|---|---|---|---|
| typical (ns) | 7.4 | 7.2 | 24.0 | 7.7 | 8.5 |
| slow (ns) | 10.6 | 11.8 | 11.7 | 10.8 | 11.1 |
| slow_cold (ns) | 11.7 | 12.1 | 12.0 | 10.0 | 10.6 |
| fast (ns) | 7.9 | 8.2 | 20.7 | 21.6 | 21.7 |

At ff, 1.32 V and 85 C the supply step when EN rises from the disabled state is 16.99 mV and the bias cell's reference loop
keeps 64.5 degrees of phase margin (56.3 to 70.6 degrees at the four corners), from the same run.

Over 30 fixed-seed mismatch samples at each process corner, C_eff at 150 MHz stays between 74.4
and 90.7 pF, and `out` between 0.226 and 0.345 V (corner report, `make corners`, extracted first
core). That report is older than the redrawn core and the bias cell's repairs and was not remade;
over the sign-off run's 20 samples at typical C_eff at 150 MHz is 83.0 to 89.1 pF and `out` 0.276
to 0.302 V.

## Boost over frequency

![Effective capacitance over frequency](ceff.png)

C_eff is -1/(2 pi f Im Z) of the supply port, load included. From `make results` at typical (the
ac bench on the core's schematic and on its extracted layout, and the model bench):

| Frequency (MHz) | 10 | 30 | 100 | 150 | 300 |
|---|---|---|---|---|---|
| Schematic (pF) | 234.1 | 90.3 | 81.9 | 85.4 | 116.1 |
| Extracted (pF) | 241.6 | 90.9 | 81.7 | 85.8 | 124.1 |
| Model, code 3 (pF) | 452.8 | 128.7 | 88.7 | 88.2 | 97.8 |

Below about 30 MHz the port's own conductance (the bias and driver currents follow the supply)
makes the series C_eff rise steeply, and near 480 MHz the port turns inductive, so the 500 MHz
stretch figure is not met. The least port conductance from 1 kHz to 10 GHz is 1.53 mS, so the port
is passive and cannot make a passive grid oscillate. The model is fitted at 150 MHz and follows the
transistors within 10 % from 100 to about 240 MHz only (8.5 % at 100 MHz, 3.2 % at 200 MHz at typical). The boost scales with the trim code by
about 6 % a step (model sweeps, `make sweeps`, doc/records/sweeps.md):

![Model C_eff for every code and corner](sweeps.png)

## Grid impedance and droop

On the grid segment of the specification (100 pF fed through 0.4 ohm and 10 nH from an ideal
supply), one enabled macro lowers the impedance peak near 145 MHz from 189.4 to 31.6 ohm at
typical (resonance bench, `make results`, extracted). A 4 mA step with a 1 ns edge droops the grid
by 27.5 mV with the macro enabled and 35.3 mV with it disabled, and the ring's damping ratio
rises from 0.024 to 0.134 (droop bench at typical, `make droopsteps`, extracted).

The driver's follower can source no more than its PMOS current into `out`, so the help that the
macro gives is about 1.2 to 1.9 mA of peak current at typical, and the reduction falls with larger steps
(`make droopsteps`, extracted core, doc/records/droop-steps.md):

| Step (mA) | 4 | 6 | 8 | 10 | 12 |
|---|---|---|---|---|---|
| First droop, enabled, typical (mV) | 27.5 | 44.1 | 61.8 | 80.0 | 98.2 |
| First droop, disabled, typical (mV) | 35.3 | 53.0 | 70.7 | 88.3 | 106.0 |
| Reduction, typical (%) | 22.1 | 16.8 | 12.5 | 9.4 | 7.4 |
| Reduction, slow (%) | 18.1 | 12.6 | 8.7 | 6.0 | 4.2 |
| Reduction, fast (%) | 23.5 | 19.8 | 15.9 | 12.8 | 10.5 |
| Damping ratio, enabled, typical | 0.134 | 0.154 | 0.168 | 0.162 | 0.157 |

![First droop against step size](droop-steps.png)

The 8 % reduction that the specification asks of the 4 mA step is met at every corner. Above
8 mA (slow) or 10 mA (typical) the macro is worth more as damping than as droop reduction, so a
segment with larger steps needs more than one macro.

## Wake and enable

![Wake from the disabled state on a quiet supply through 0.1 ohm](wake.png)

On EN rising the clamp releases `out` within 2 ns (0.9 ns at typical, control block bench,
schematic) and a one-shot pulse of 5 to 14 ns starts the bias and charges the inputs and the tail
line. After the pulse the bias cell's helpers fade over about 15 ns, and the switches on the
follower's gate open over about 20 ns on the bias cell's ramps `rel_b` and `rel`, so the gate does
not keep the level of a ringing supply grid. The wake and re-wake times on a quiet supply and on
the grid segment are given under Summary over corners.

When EN rises from the disabled state, the macro's own current steps the grid segment by at most
16.1 mV at the four corners and 16.99 mV at fast and 85 C, half the disabled first droop of a 4 mA
step (35.3 mV at typical, under Grid impedance and droop) or less. After an EN low shorter than the
enable delay the re-arm dip reaches the pulse generator alone, a full wake pulse follows on the
still-enabled macro, and the step is larger: 12.3, 22.1 and 16.2 mV after EN lows of 1, 14 and
20 ns at typical, and up to 24.9 mV over the corners (grid_wake in the sign-off run). On EN falling
the step is at most 9.3 mV, because the driver's source ramps down and the clamp rises over 120 to
210 ns after a disable. The steps on enable from the disabled state and on disable are from the
sign-off run under Summary over corners (the clamp's rise from its control block bench, schematic;
the rest on the extracted core).

## Readout frames

The model runs duty-cycled readout frames on the grid segment (`make frames`, model at each
corner's trimmed code, doc/records/frames.md): EN rises 50 ns before a 1.5 us burst of 4 mA with
a 1 mA ripple at 150 MHz and falls 50 ns after it, once every 4 us.

| Per frame, typical | Enabled for the burst | Plain decap |
|---|---|---|
| First droop (mV) | 32.1 | 103 |
| Ripple late in the burst (mV p-p) | 29.7 | 186 |
| Supply energy (nJ) | 11.8 | 7.2 |

The macro's own share is 4.6 nJ a frame at this duty cycle, against 11.5 nJ if it stayed on. The
model has no limit on the driver's current, so it overstates the help where the load's current
nears the driver's source current.

![One readout frame, model](frames.png)

## Supply currents

Enabled minus disabled current at 1.2 V and 27 C by trim code (`make currents`, trim bench, the
tester model, extracted core, doc/records/currents.md):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typical (mA) | 1.827 | 2.015 | 2.201 | 2.387 | 2.572 | 2.755 | 2.937 | 3.119 |
| slow (mA) | 1.771 | 1.951 | 2.129 | 2.307 | 2.483 | 2.657 | 2.829 | 3.000 |
| fast (mA) | 1.893 | 2.089 | 2.284 | 2.478 | 2.672 | 2.864 | 3.055 | 3.246 |

![Current by trim code](currents.png)

The whole enabled current at code 7 is at most 3.67 mA (fast), and the disabled current is 0.3 uA
at typical and 4.26 uA at fast and 85 C (idd bench, same record).

## Trim

The tester measures the enabled minus the disabled supply current at 1.2 V and 27 C, finds the
three bits by successive approximation and keeps the nearer of the two codes that bracket 2.4 mA.
A part takes four measurements, or five when every trial is above 2.4 mA. Over 30 samples at each
process corner the codes are 3 (typical, one sample at 4), 3 or 4 (slow) and 2 or 3 (fast), and
every sample trims to 2.31 to 2.49 mA (corner report, `make corners`, extracted core). The flow, its resolution and the code distribution are in
the trim note (doc/trim.md).

## Layout

![Core layout](layout.png)

The core (`make layout`) holds the pulse generator, the amplifier, the driver and the load with
its gating switches, in 162.6 by 121.6 um (19,766 um2) of drawn layout, 4.1 fF/um2 at the fast
corner's 81.5 pF. It is clean in the kit's KLayout DRC and matched by LVS in
`signoff run signoff/core.toml`. VDD is the TopMetal1 sheet over the 2 x 2 array of 57.9 um MIM
units, and VSS two 3.4 um TopMetal1 stripes, one on each side of the array and the core's full
height, so the kit's horizontal TopMetal2 grid crosses both. A holed Metal4 VSS sheet under the
array shields the blocks from `out` and returns the load's current; the blocks sit under it on
Metal1 to Metal3. The picture leaves out the Metal4 sheet and the plates above it. The macro's pins
and LEF come with the control and bias blocks, once they are drawn.

With the drawn wiring's resistance extracted as well (`make wiring`, doc/records/wiring.md), the
VDD path to the top plates is 0.004 ohm, the gating switches' drains 0.074 ohm from the plates,
the driver's output 0.312 ohm and the VSS return from the foot of the left stripe to the switches'
sources 0.553 ohm. C_eff at 150 MHz rises by 0.9 to 1.7 pF over the corners with it, and the port
turns inductive 17 to 37 MHz lower.

## Open items

- The disabled grid peaks at 182.4 ohm at slow against the 190 ohm that the design review asked of
  a disabled macro (resonance bench in the sign-off run, capacitance-only extraction), and at
  166.2 ohm with the drawn wiring's resistance (doc/records/wiring.md). The load's own 0.79 ohm of
  switch and plate resistance and the 0.553 ohm VSS return take it there
  (doc/notes/kick-supply-damps-disabled-grid.md).
- Two drawn paths of the load's current miss the 0.3 ohm budget: the VSS return (0.553 ohm) and
  `out` from the driver (0.312 ohm), both in doc/records/wiring.md.
- On the grid segment, with the macro and its EN buffer on it, the re-wake after the 20 ns EN low
  takes 24.0 ns at typical, where that low ends just before the enable delay, and the re-wakes
  after lows of 20 to 120 ns take up to 21.7 ns at fast, where those lows outlast the delay and the
  tail line is still charged when EN rises (Summary over corners; row rewake_grid,
  doc/notes/wake-on-grid-segment.md). The wake from the disabled state meets 20 ns at every corner.
- At ff MOS, 1.32 V and 85 C with bcs passives the crossing record misses the bias settling and the
  inputs' rows on the quiet supply, and at ff MOS, 1.08 V and 85 C the tail line's settling
  (doc/records/crossings.md, doc/notes/crossing-misses.md); the wake there takes 8.4 ns.
- C_eff at 500 MHz is a stretch figure and is not met, since the port turns inductive near 470 MHz
  at typical.
