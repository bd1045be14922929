# CoupleDecap

CoupleDecap is an active decoupling-capacitor hard macro for the 1.2 V digital supply of IHP SG13G2.
A 20 pF cap_cmim load has its top plate on VDD. Its bottom plate (`out`) is driven, rather than
grounded, by a self-biased amplifier that senses VDD - VSS through MOS coupling capacitors and
drives the plate with the inverted, amplified supply noise. The voltage across the load is then B
times the noise, and the grid sees the load multiplied by B. A designed phase lag turns part of the
boost into loss, which damps the grid's resonance near 145 MHz. The macro is gated off between
readout bursts, when it is a plain 20 pF decap, and wakes within 20 ns of EN.

The technique is the active decap of J. Gu, R. Harjani and C. H. Kim, "Design and Implementation of
Active Decoupling Capacitor Circuits for Power Supply Regulation in Digital ICs", IEEE Transactions
on VLSI Systems, 2009, section II.

## How it works

The pair's gates sit at a tap near 0.7 VDD, set by an rppd divider and held by weak transmission
gates, so the inputs follow the tap below about 1 MHz and the coupling capacitors above it. `inp` is
coupled to VDD and `inn` to VSS, so the pair sees k (VDD - VSS) differentially. Its drain `drive`
falls when VDD rises. The tail's gate line is coupled to VDD as well, so the tail current also rises
with VDD and adds to the gain:

    a = R_L (k g_m + k_t g_mt) / 2        B = (VDD - out) / (VDD - VSS) = 1 - A_f + A_f a H_d

with A_f the driver's gain and H_d the pole at `drive`. The effective capacitance at the port is
C_L |B|^2 / Re B, the series form that -1/(2 pi f Im Z) gives, and the phase lag of B turns part of
the boost into the conductance that damps the grid.

The driver is a flipped voltage follower, because only a driver that returns the load current to
VSS lets the port see the boosted current. A trimmed PMOS source feeds the follower at constant
current, and a shunt sink under `out`, driven from the follower's drain, carries the load's current
to VSS. The follower's gate is AC-coupled from `drive` through 1 pF and biased from a replica that
is referred to VSS, so `out` sits at the replica's I R drop whatever the supply and the load drop.

EN low leaves the load as a plain decap. The gating switches ground `out`, the bias cell and the
divider carry no current, the inputs and the tap rest at VDD, and `drive` and the follower's gate
rest at VDD too. On EN rising the clamp falls within 2 ns and a one-shot pulse of 5 to 14 ns starts
the bias cell at nine times its current, strengthens the tap with a 400 ohm divider leg that ramps
on and off with its footer, switches the inputs and the follower's gate onto their bias, and
charges the tail line's capacitor from eight copies of its bias stage. The wake legs ramp off over
a few nanoseconds after the pulse, so the macro's own current steps the grid by less than half the
first droop of a 4 mA readout step.

On EN falling the driver's source and the trim segments ramp down first, and the enable that
reaches the tail, the pulse generator and the bias cell falls only after a delay of 13 to 30 ns
(19 ns at typical). An EN low shorter than that delay leaves the macro running; a longer one
disables it fully and re-arms the pulse generator within 1 ns, so the next rising EN gets a full
wake. The clamp then rises over 120 to 210 ns, so grounding the load pulls only a small step from
the grid.

The three trim bits scale the tail and the driver's source together, I = I_unit (8 + code), and a
typical part trims to code 3. The
tester model measures the enabled minus the disabled supply current at 1.2 V and 27 C and searches
the bits by successive approximation, then keeps the nearer of the two codes that bracket 2.4 mA.
Every bench that runs the macro enabled first runs this search on its own draw.

## Block diagram

```
 VDD ──┬────────────┬───────────────┬──────────────────────┬───────────────── VDD
       │            │               │                      │               ┌─┴─┐
   ┌───┴────┐  ┌────┴─────┐   ┌─────┴──────┐        ┌──────┴───────┐       │C_L│ 20 pF
EN─┤control ├─►│  bias    ├inp►  amplifier ├─drive─►│   driver     ├─out───┴─┬─┘
TRIM0..2──►    │ divider, ├inn►  pair, rppd│        │ 1 pF coupling│         │
   │        ├─►│ TGs, C_c,├──►│ loads,     │  pbias►│ flipped      │      ┌──┴───┐
   └──┬─────┘  │ reference│nbias tail units│        │ follower,    │      │ load │
      │enable  └────┬─────┘   └────────────┘        │ shunt sink   │      │switch│
   ┌──┴───┐  wake_b │                                └──────────────┘      └──┬───┘
   │ wake ├─────────┴──────────────────────────────────────────────► clamp ──┘
   └──────┘
 VSS ────────────────────────────────────────────────────────────────────────── VSS
```

| Block | File | Function |
|---|---|---|
| coupledecap_control | cells/coupledecap_control.spice | EN and trim buffering, `te0..te2` = EN and TRIMk, the clamp driver |
| coupledecap_wake | cells/coupledecap_wake.spice | active-low pulse `wake_b` after each rising enable |
| coupledecap_bias | cells/coupledecap_bias.spice | Vgs over R reference cell, tail line, tap divider, coupling capacitors, self-bias gates |
| coupledecap_amplifier | cells/coupledecap_amplifier.spice | NMOS pair with rppd loads, trimmed tail |
| coupledecap_driver | cells/coupledecap_driver.spice | AC-coupled flipped voltage follower, trimmed source, replica bias |
| coupledecap_load | cells/coupledecap_load.spice | 20 pF cap_cmim array and its gating switches |
| coupledecap_core | cells/coupledecap_core.spice | the drawn core: wake, amplifier, driver and load, laid out by layout/coupledecap_core.py |
| coupledecap | cells/coupledecap.spice | top level: control, bias and the core, with estimated wire loads on the nets between bias and core |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, load top plate |
| VSS | ground | ground, sink and gating-switch return |
| EN | input | high enables the boost; low leaves a plain 20 pF decap. Driven by an sg13g2_stdcell buffer |
| TRIM0, TRIM1, TRIM2 | input | static binary trim code, VDD levels |

## Layout

The core (coupledecap_core) is drawn by one klayout.db script, layout/coupledecap_core.py, from the
kit's PCells; `make layout` writes build/gds/coupledecap_core.gds. It is 153.8 by 178.9 um
(27,515 um2), clean in the kit's KLayout DRC and matched by LVS in `signoff run signoff/core.toml`.
Control and bias are not drawn yet and are simulated as schematics beside the extracted core.

- The four 57.9 um load units sit in a 2 x 2 array under one TopMetal1 VDD sheet. Their bottom
  plates reach `out` through Via4 arrays on Metal5 tabs, and `out` runs as an 11 um Metal4 strap
  in a 10 um channel between the columns, over the four 275 um gating switches.
- The driver sits under the array with `out` at its right edge, the amplifier to its left so that
  `drive` stays short, and the pulse generator, turned a quarter, left of the array.
- The pair is one 12-finger diffusion in ABBA order with dummies at both ends. Each load resistor
  is two pieces, interleaved between dummies. The tail units and the driver's source units stand
  in rows with a dummy at each end, and the 25-copy wake leg of the replica matches the replica
  piece for piece.

Extracted wiring (capacitance only, summed from `signoff extract signoff/core.toml coupledecap_core`)
is 514 fF on `out`, 28 fF on `drive` and 60 fF on `fold`, against the 120, 15 and 10 fF that the
schematic estimated.

![Core layout](doc/layout.png)

The picture is drawn by `klayout -zz -r layout/layout_png.py` (part of `make plots`).

## Results

All figures below come from the schematic, simulated in ngspice with the kit's models and the
estimated wire loads of the top level; nothing is drawn or extracted yet.

### Typical corner

From `make` (signoff sim of each bench at tt, 1.2 V, 27 C). Each enabled bench runs its own trim
search first, so the code can differ by one between benches where two codes bracket 2.4 mA almost
equally; the ac bench found code 5, the grid benches code 4.

| Figure | Typical | Unit | Limit |
|---|---|---|---|
| Effective capacitance at 150 MHz | 92.78 | pF | at least 40 |
| Effective capacitance at 500 MHz | 1524 | pF | at least 30 (stretch) |
| Effective capacitance from a 150 MHz ripple, after wake | 89.54 | pF | at least 40 |
| Peak grid impedance reduction | 16 | dB | at least 6 |
| Peak grid impedance, enabled | 30.44 | ohm |  |
| Peak grid impedance, disabled | 192 | ohm |  |
| First droop reduction, 4 mA step | 23.21 | % | at least 8 |
| Damping ratio of the grid ring, enabled | 0.1404 |  | at least 0.03 |
| Damping ratio of the grid ring, disabled | 0.02367 |  |  |
| Supply step when EN falls | 17.56 | mV |  |
| Driver loop phase margin, worst code | 66.31 | deg | at least 45 |
| Driver loop crossover at that code | 343.9 | MHz |  |
| Wake time, EN to out within 20 mV | 7.112 | ns | at most 20 |
| Output bias | 0.2733 | V |  |
| Input error against the tap at the pulse end | 3.657 | mV |  |
| Disabled supply current | 0.1435 | uA | at most 5 (fast, 85 C) |
| Enabled supply current at code 7 | 2.812 | mA | at most 5 |
| Trimmed current, enabled minus disabled | 2.483 | mA | 2.16 to 2.64 |
| Trim code found | 5 |  |  |
| Current at code 3 | 2.15 | mA |  |
| Smallest trim step | 6.194 | % | at least 1 (project row) |
| Start-up on a 1 us ramp with EN high | 1.028 | us | at most 10 |
| Gain a at 30 MHz, pair term | 1.554 |  |  |
| Gain a at 30 MHz, tail term | 2.817 |  |  |

![Effective capacitance over frequency](doc/ceff.png)
![Grid droop, enabled and disabled](doc/droop.png)
![Wake from the disabled state](doc/wake.png)

The plots are drawn by `make plots` (coupledecap/plots.py) from the same runs.

### Every corner

From the whole `signoff run signoff/coupledecap.toml` of `make test` on this design (the CI
check), tabulated by `python3 -m coupledecap.results --corners` from its values.csv. The corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff,
1.32 V, -20 C), with passives at wcs for ss and bcs for ff. The last column holds the rows that
are taken elsewhere: the disabled current at fast and 85 C, the trim rows at 1.2 V and 27 C at each
process corner, and the trimmed current over 20 fixed-seed mismatch samples at typical.

| Row | Unit | typical | slow | slow_cold | fast | other points (least to greatest) |
|---|---|---|---|---|---|---|
| ceff_150 | pF | 92.77 | 89.59 | 101.2 | 84.35 |  |
| peak_impedance | dB | 16 | 16.34 | 16.25 | 15.52 |  |
| droop | % | 23.21 |  |  |  |  |
| wake | ns | 7.112 | 10.06 | 10.81 | 3.766 |  |
| disabled_current | uA |  |  |  |  | 2.968 |
| trimmed_current | mA |  |  |  |  | 2.405 to 2.483 |
| trimmed_current_mismatch | mA |  |  |  |  | 2.318 to 2.481 |
| max_code_current | mA | 2.813 |  |  |  |  |
| ceff_500 | pF | 1524 | -157.4 | -481.7 | 241.3 |  |
| function_typical | pF | 89.54 |  |  |  |  |
| function | pF | 89.54 | 91.71 | 103.1 | 85.21 |  |
| stability |  | 0.1404 | 0.1658 | 0.1539 | 0.1228 |  |
| driver_stability | deg | 66.31 | 67.73 | 63.24 | 65.34 |  |
| startup | us | 1.028 | 1.458 | 1.371 | 2.003 |  |
| amplifier_gain |  | 4.828 | 3.89 | 4.564 | 5.33 |  |
| out_bias | V | 0.2733 | 0.2275 | 0.2232 | 0.2935 |  |
| trim_monotonic | % |  |  |  |  | 6.102 to 6.252 |
| wake_pulse | ns | 8.031 | 10.76 | 11.4 | 6.176 |  |
| clamp_fall | ns | 0.4389 | 0.6701 | 0.6522 | 0.312 |  |
| clamp_rise | ns | 61.11 | 82.06 | 65.31 | 48.55 |  |
| coupling_inp |  | 0.947 | 0.9563 | 0.9559 | 0.9336 |  |
| coupling_inn |  | 0.9563 | 0.9586 | 0.9613 | 0.9516 |  |
| input_corner_inp | MHz | 1.277 | 0.7229 | 0.7533 | 2.197 |  |
| input_corner_inn | MHz | 1.375 | 0.9 | 0.9183 | 2.056 |  |
| bias_settle_nbias | ns | 4.545 | 6.83 | 7.449 | 2.702 |  |
| bias_settle_pbias | ns | 1.925 | 5.157 | 6.109 | 4.442 |  |
| inputs_at_pulse_end | mV | 3.657 | 4.411 | 4.689 | 1.305 |  |
| startup_slow_ramp | us | 986 | 982 | 982.4 | 987.6 |  |

Every binding row is met on the schematic at every corner. model_agreement has no model yet and
stands in signoff/pending. The 500 MHz stretch row is missed at slow and slow_cold, where the lag of
B passes 90 degrees below 500 MHz and the port turns inductive; it gates nothing. Rows below startup
are the project's own, taken from the plan's budgets and its review.

## Using the project

Two commands do all the set-up on a fresh machine; both first install numpy, scipy, matplotlib and
pytest from PyPI:

- `make` runs every bench at the typical corner and prints the table above.
- `make test` runs the Python tests, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending.

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command installed on the machine. Its last line
is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.
