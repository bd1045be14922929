# CoupleDecap

CoupleDecap is an active decoupling-capacitor hard macro for the 1.2 V digital supply of IHP SG13G2.
A 20 pF cap_cmim load has its top plate on VDD. Its bottom plate (`out`) is driven, rather than
grounded, by a self-biased amplifier that senses VDD - VSS through MOS coupling capacitors and
drives the plate with the inverted, amplified supply noise. The voltage across the load is then B
times the noise, and the grid sees the load multiplied by B. A designed phase lag turns part of the
boost into loss, which damps the grid's resonance near 145 MHz. The macro is gated off between
readout bursts, when it is a plain 20 pF decap. It wakes from the disabled state within 20 ns of EN
at the four sign-off corners, on a quiet supply and on the specification's grid segment; on the grid
segment some re-wakes after a short EN low still take up to 24.0 ns (Results).

The technique is the active decap of J. Gu, R. Harjani and C. H. Kim, "Design and Implementation of
Active Decoupling Capacitor Circuits for Power Supply Regulation in Digital ICs", IEEE Transactions
on VLSI Systems, 2009, section II.

## Block diagram

```
 VDD ──┬────────────┬───────────────┬──────────────────────┬───────────────── VDD
       │            │               │                      │               ┌─┴─┐
   ┌───┴────┐  ┌────┴─────┐   ┌─────┴──────┐        ┌──────┴───────┐       │C_L│ 20 pF
EN─┤control ├─►│  bias    ├inp►  amplifier ├─drive─►│   driver     ├─out───┴─┬─┘
TRIM0..2──►    │ divider, ├inn►  pair, rppd│        │ 1 pF coupling│         │
   │        ├─►│ TGs, C_c,├──►│ loads,     │  pbias►│ flipped      │      ┌──┴───┐
   └──┬─────┘  │ reference│nbias tail units│        │ follower,    │      │ load │
      │en_arm  └────┬─────┘   └────────────┘        │ shunt sink   │      │switch│
   ┌──┴───┐  wake_b │                                └──────────────┘      └──┬───┘
   │ wake ├─────────┴──────────────────────────────────────────────► clamp ──┘
   └──────┘
 VSS ────────────────────────────────────────────────────────────────────────── VSS
```

| Block | File | Function |
|---|---|---|
| coupledecap_control | cells/coupledecap_control.spice | EN and trim buffering, `te0..te2` = EN and TRIMk, the clamp driver, the enable delay, and the re-arm latch that dips the pulse generator's enable `en_arm` |
| coupledecap_wake | cells/coupledecap_wake.spice | active-low pulse `wake_b` after each rising `en_arm` |
| coupledecap_bias | cells/coupledecap_bias.spice | Vgs over R reference cell, tail line, tap divider, coupling capacitors, self-bias gates, and the ramps `rel_b` and `rel` that release the follower's gate after the pulse |
| coupledecap_amplifier | cells/coupledecap_amplifier.spice | NMOS pair with rppd loads, trimmed tail |
| coupledecap_driver | cells/coupledecap_driver.spice | AC-coupled flipped voltage follower, trimmed source, replica bias |
| coupledecap_load | cells/coupledecap_load.spice | 20 pF cap_cmim array and its gating switches |
| coupledecap_core | cells/coupledecap_core.spice | the drawn core: wake, amplifier, driver and load, laid out by the scripts in layout/ |
| coupledecap | cells/coupledecap.spice | top level: control, bias and the core, with estimated wire loads on the nets between bias and core |

## Results

The datasheet (doc/datasheet.md) gives the figures, plots and records for the SoC team. The figures
below come from one `signoff run signoff/coupledecap.toml` on this design, on the core extracted
from its layout under the load array, with control and bias simulated as schematics beside it.
Every row is met but two, both in signoff/pending, so the whole run ends SIGNOFF OPEN. The disabled
grid peaks at 182.4 ohm at slow against the 190 ohm that the design review asks (row peak_disabled,
a listed miss after three attempts). With the macro and its EN buffer on the grid segment, the wake
from the disabled state meets 20 ns at every corner, but the re-wake after the 20 ns EN low takes
24.0 ns at typical, and those after lows of 20 to 120 ns take up to 21.7 ns at fast (row
rewake_grid, doc/notes/wake-on-grid-segment.md).
The crossing record (`make crossings`) misses the bias settling and the inputs' rows at ff MOS,
1.32 V and 85 C, and the tail line's settling at ff MOS, 1.08 V and 85 C; these are not mended yet
and stand in signoff/pending (doc/notes/crossing-misses.md).

| Figure | typical | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| C_eff at 150 MHz (pF) | 85.6 | 87.4 | 97.1 | 81.7 | at least 40 |
| Peak grid impedance reduction (dB) | 15.6 | 16.2 | 16.1 | 15.2 | at least 6 |
| First droop reduction, 4 mA step (%) | 21.2 | | | | at least 8 (typical only) |
| Damping ratio of the grid ring | 0.138 | 0.167 | 0.157 | 0.121 | at least 0.03 |
| Wake, EN to out within 20 mV, quiet supply through 0.1 ohm (ns) | 8.6 | 11.0 | 11.5 | 6.4 | at most 20 |
| Wake, EN to out within 20 mV, grid segment (ns) | 8.5 | 11.1 | 11.2 | 6.3 | at most 20 |
| Re-wake after an EN low, worst, quiet supply through 0.1 ohm (ns) | 8.6 | 10.8 | 11.3 | 6.4 | at most 20 |
| Re-wake after an EN low, worst, grid segment (ns) | 24.0 | 11.8 | 12.1 | 21.7 | at most 20 |
| Supply step when EN rises from the disabled state (mV) | 11.7 | 15.0 | 13.7 | 16.1 (16.99 at 85 C) | at most 17 |
| Reference loop phase margin (deg) | 62.2 | 69.3 | 70.6 | 56.3 (64.5 at 85 C) | at least 45 |
| Model against the macro, C_eff at 150 MHz (%) | 2.8 | 1.6 | 3.0 | 3.5 | at most 15 |

`make results` puts every bench at typical on the core's schematic beside the extracted core, and
the records outside CI (doc/records/) hold the corner crossings, the wiring with resistance, the
30-sample corner report, the first droop against step size, the currents by trim code and the
model's sweeps and frames.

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
on and off with its footer, switches the inputs onto their bias and the follower's gate onto its
wake leg, and charges the tail line's capacitor from eight copies of its bias stage. After the pulse
the wake legs and the divider's footer fade over about 15 ns, and the switches on the follower's
gate open over about 20 ns on two rppd and cap_cmim ramps from the bias cell (`rel_b` and `rel`),
with the wake leg held until they are off. So the gate is handed to its weak gate while the
amplifier already runs, and does not keep the level that a ringing supply grid had when the pulse
ended. On an enable from the disabled state the macro's own current steps the grid by less than
half the first droop of a 4 mA readout step.

On EN falling the driver's source and the trim segments ramp down first, and the enable that
reaches the tail, the driver and the bias cell falls only after a delay of 14.7 to 32.3 ns (20.8 ns
at typical; control block bench, sign-off run under Results, schematic);
the bias cell's holds act only then. A longer EN low disables the macro fully and re-arms the pulse
generator. A shorter one has already begun to ramp the source down, so a latch in the control block,
set by EN low while the pulse generator's enable `en_arm` is still high, drops `en_arm` alone for
about 2 ns when EN rises: the pulse generator re-arms and the rising EN gets a full wake pulse,
while the rest of the macro stays enabled and the driver's source comes back on over several ns as
`en_b` falls on a weak pull-down. The grid steps by 12.3, 22.1 and 16.2 mV after lows of
1, 14 and 20 ns at typical (grid_wake, sign-off run under Results), against the 35.3 mV first droop
of a 4 mA step on the disabled macro (droop bench, `make droopsteps`, extracted first core). The clamp rises over 120 to 210 ns
after a full disable (clamp_rise row of the run under Results), so grounding the load pulls only a small step from the grid.

The three trim bits scale the tail and the driver's source together, I = I_unit (8 + code), and a
typical part trims to code 3. The
tester model measures the enabled minus the disabled supply current at 1.2 V and 27 C and searches
the bits by successive approximation, then keeps the nearer of the two codes that bracket 2.4 mA.
Every bench that runs the macro enabled first runs this search on its own draw.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, load top plate |
| VSS | ground | ground, sink and gating-switch return |
| EN | input | high enables the boost; low leaves a plain 20 pF decap. Driven by an sg13g2_stdcell buffer |
| TRIM0, TRIM1, TRIM2 | input | static binary trim code, VDD levels |

## Layout

The core (coupledecap_core) is drawn from the kit's PCells by the scripts in layout/, one for each
block as in cells/: load.py (the array and the gating switch), wake.py, amplifier.py and driver.py,
with kit.py for the PCells, cuts, straps and labels, floorplan.py for the array's skeleton and the
capacitor strip, and coupledecap_core.py, which places and wires them. `make layout` writes
build/gds/coupledecap_core.gds. The core is 162.6 by 121.6 um (19,766 um2, against 27,515 um2 for
the first drawing), clean in the kit's KLayout DRC and matched by LVS in
`signoff run signoff/core.toml`. Control and bias are not drawn yet and are simulated as schematics
beside the extracted core; their places under the array and their strip capacitors are kept free.

Every block sits under the load array, drawn to one layer plan:

| Level | Content |
|---|---|
| TopMetal1 | VDD sheet over the array, which carries the load's top plates; a 3.4 um VSS stripe on each side of it |
| MIM, Metal5 | four 57.9 um load units in a 2 x 2 array, each plate joined by a Metal5 tab to an `out` spine between the columns; VDD islands in the channel between the rows; XCC, XCD, XC1 and XC2 in a strip left of the array, each on its own plates |
| Metal4 | VSS sheet under the array and the stripes, with 3 um holes on a 20 um grid (slit rule Slt.c); `out` islands over the driver's output and the gating switches; a VDD strip under the channel |
| Metal1 to Metal3, devices | the amplifier, the pulse generator and the four 275 um gating switches under the lower row; the driver, mirrored, under the upper row; the blocks' VDD rails meet the VDD strip on the channel's centre line |

- `out` drops from the plates through Via4 and Via3 arrays straight onto the follower and sink
  and onto the switches' drain straps, and the switches' and the sink's sources rise through Via3
  straight into the VSS sheet, which reaches the TopMetal1 stripes through Via4 and TopVia1 along
  their length. doc/records/wiring.md (`make wiring`) gives each path's drawn resistance from an
  extraction with resistance, beside the benches run on it.
- The pair is one 12-finger diffusion in ABBA order with dummies at both ends. Each load resistor
  is two pieces, interleaved between dummies. The tail units and the driver's source units stand
  in rows with a dummy at each end, and the 25-copy wake leg of the replica matches the replica
  piece for piece.
- Every block keeps to Metal3 and below, and a test (tests/test_layout.py) holds every cell placed
  under the array to that. `inp`, `inn`, `nbias`, `pbias`, `drive` and `fgate` run under the
  Metal4 sheet, away from the `out` islands.
- Every part of every N+ diffusion outside the NWell lies within the kit's 20 um of a substrate
  tie (rule LU.b); the driver's wake rows have a tie of their own beside the replica. The kit's
  deck, as `signoff` runs it, flags only a diffusion that no tie reaches at all, so a test
  (tests/test_layout.py) measures each part.
- The global density rules of the kit's density deck are for a whole chip with its fill, and the
  MIMs' own plates cover 68 % of the core, so signoff/core.toml runs the DRC deck without the
  density deck (doc/notes/metal4-sheet-holes-and-density.md gives the trial with it).

Extracted wiring (capacitance only, summed from `signoff extract signoff/core.toml coupledecap_core`)
is 1,298 fF on `out`, most of it the Metal5 plates over the VSS sheet, 36.8 fF on `drive`, 28.4 fF
on `fgate` and 65.7 fF on `fold`.

![Core layout](doc/layout.png)

The picture is drawn by `klayout -zz -r layout/layout_png.py` (part of `make plots`), with the
Metal4 sheet, the Metal5 plates and the TopMetal1 sheet left out so that the blocks under the array
show.

## Model

models/coupledecap.va is a Verilog-A model for OpenVAF (`make model`). It carries the gain a with
the `drive` pole and the coupling network's high-pass, the driver's gain A_f, its output
conductance g_o and its own feed from the supply, the load with its series resistance, the gating
switches, the supply current with its response to the supply, and a first-order enable state
written with ddt. The model bench (coupledecap/model.py) fits it at each corner to the schematic's
amplifier, driver and load blocks at the macro's trimmed code, matching each response at 150 MHz,
then runs the model and the extracted macro on the same AC bench. Two supply paths that the first
equation lacked are in doc/notes/model-missing-supply-paths.md.

## Using the project

Two commands do all the set-up on a fresh machine; both first install numpy, scipy, matplotlib,
pytest and klayout from PyPI:

- `make` runs every bench at the typical corner, on the schematic and on the extracted core, prints
  the table of both and draws the plots and the layout picture.
- `make crossings`, `make corners`, `make droopsteps`, `make currents` and `make wiring` write the
  transistor records under doc/records/, and `make sweeps` and `make frames` the model's (all
  outside CI).
- `make test` runs the Python tests, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending.

The project needs ngspice, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command installed on the machine. Its last line
is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.
