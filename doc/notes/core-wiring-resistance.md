# The load's current paths carry ohms of drawn wiring

The layer plan allows each path that carries the load's current at most 0.3 ohm of drawn metal and
cuts (CoupleDecap architecture, revision after the specification was built, layer plan). On the core
as drawn today two of the four paths are more than ten times over. The sign-off extraction is
capacitance only, so none of this reaches the benches that CI runs.

Path resistance, solved from `signoff extract records/wiring.toml coupledecap_core` (Magic with the
kit's typical sheet and cut resistance), with the nodes at each end of a path shorted together:

| Path | Resistance (ohm) |
|---|---|
| VDD port to the load units' top plates | 0.037 |
| VSS port to the gating switches' sources | 3.957 |
| driver's `out` diffusion to the load units' bottom plates | 3.057 |
| gating switches' drains to the bottom plates | 0.081 |

The same core with its wire resistance, against the capacitance-only extraction (`signoff sim`,
extracted core, control and bias schematic):

| Run | Capacitance only | With resistance |
|---|---|---|
| resonance at slow, disabled grid peak (ohm) | 183.8 | 139.8 |
| resonance at slow, peak reduction (dB) | 16.31 | 14.68 |
| ac at typical, port turns inductive (MHz) | 480.7 | 439.6 |
| ac at fast, port turns inductive (MHz) | 581.3 | 523.2 |
| ac, C_eff at 150 MHz over the four corners (pF) | 81.7 to 97.2 | 84.8 to 100.5 |

These are the figures of doc/records/wiring.md. Magic's resistance extraction is not exactly
repeatable: an earlier run of the same record put the inductive turn up to 0.3 MHz higher and C_eff
up to 0.01 pF apart, with the same path resistances.

The resistance in the switches' return is in series with the disabled load, so it lowers the disabled
peak far more than the enabled one. The listed miss on the disabled peak (183.8 against 190 ohm at
slow) is therefore a capacitance-only figure. Once the wiring is in, the 4 ohm of the VSS return is a
far larger loss than the 0.79 ohm of the switches and plates.

Cause: the gating switches' sources leave the load channel at its foot on a Metal3 strap, run along
the routing channel on 3 um wide Metal3 to the gap after the amplifier, and drop to the VSS bus on a
3 um wide Metal4 strip, with via arrays at each change of layer. `out` rises from the driver on a 2.5 um
Metal4 strip to a single Metal5 tab under the lower right unit, and reaches the other three units
through the channel's straps. The plates are well joined to each other (0.081 ohm from the switches'
drains), so the loss is in the two long narrow runs and their cuts.

Fix, in the redraw to the layer plan: the switches' and the sink's sources go straight up onto a
holed Metal4 VSS sheet under the array, which rises through Via4 and TopVia1 to the two TopMetal1
VSS stripes, and `out` drops from the plates through Via4 and Via3 arrays straight onto the
driver's output pad and the switches' drain straps. On the redrawn core `make wiring` gives:

| Path | First core (ohm) | Redrawn core (ohm) |
|---|---|---|
| VDD port to the load units' top plates | 0.037 | 0.004 |
| VSS port to the gating switches' sources | 3.957 | 0.553 |
| driver's `out` diffusion to the bottom plates | 3.057 | 0.316 |
| gating switches' drains to the bottom plates | 0.081 | 0.071 |

and the disabled grid peak at slow is 166.0 ohm with resistance, against 182.0 ohm without.

Two paths still miss the 0.3 ohm budget, and both stand in signoff/pending. Trial extractions of
copies of the core with the VSS label moved (same extraction, path solver only) put the VSS figure
at 0.118 ohm from the sheet right over the switches, 0.190 ohm from the sheet at the left stripe,
0.246 ohm from that stripe's Metal5 riser, 0.410 ohm from the stripe's TopMetal1 at 30 um up and
0.553 ohm from its foot, where the label stands. Most of the rest is therefore the spread from one
point of the stripe through its TopVia1 and Via4 arrays, which a TopMetal2 grid stripe landing on
it shares; moving the switches beside the right stripe changed it by under 0.03 ohm. In `out`, the
follower and sink strips sit at a 0.51 um pitch and take one column of Via1 and Via2 each.
