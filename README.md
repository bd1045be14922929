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

## Block diagram

```
 VDD ──┬────────────┬───────────────┬──────────────────────┬───────────────── VDD
       │            │               │                      │               ┌─┴─┐
   ┌───┴────┐  ┌────┴─────┐   ┌─────┴──────┐        ┌──────┴───────┐       │C_L│ 20 pF
EN─┤control ├─►│  bias    ├inp►  amplifier ├─drive─►│   driver     ├─out───┴─┬─┘
TRIM0..2──►    │ divider, ├inn►  pair, rppd│        │ 1 pF coupling│         │
   │        ├─►│ TGs, C_c,├──►│ loads,     │  pbias►│ flipped      │      ┌──┴───┐
   └──┬─────┘  │ g_m cell │nbias tail units│        │ follower,    │      │ load │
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
| coupledecap_bias | cells/coupledecap_bias.spice | constant-g_m cell, tap divider, MOS coupling capacitors, self-bias gates |
| coupledecap_amplifier | cells/coupledecap_amplifier.spice | NMOS pair with rppd loads, trimmed tail |
| coupledecap_driver | cells/coupledecap_driver.spice | AC-coupled flipped voltage follower, trimmed source, replica bias |
| coupledecap_load | cells/coupledecap_load.spice | 20 pF cap_cmim array and its gating switches |
| coupledecap | cells/coupledecap.spice | top level with estimated wire loads |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, load top plate |
| VSS | ground | ground, sink and gating-switch return |
| EN | input | high enables the boost; low leaves a plain 20 pF decap. Driven by an sg13g2_stdcell buffer |
| TRIM0, TRIM1, TRIM2 | input | static binary trim code, VDD levels |

## Results

RESULTS_TABLE

## Using the project

Two commands do all the set-up on a fresh machine:

- `make` runs every bench at the typical corner and prints the table above.
- `make test` runs the Python tests, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending.

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib and pytest, and `signoff`, the sign-off command installed on the machine. Its last line
is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.
