# out left the wake pulse 20 mV under its bias and crept back over tens of ns

With the estimated wire loads gone from the top level, `make results` gave a wake of 23.6 ns on the
core's schematic at typical, against 12.2 ns on the extracted core. Both waveforms were the same
shape: `out` came out of the pulse 15 to 30 mV under its bias and crept back with a time constant
near 60 ns, so the figure depended on where that creep crossed the 20 mV band. The extracted
core crossed it just after the pulse, the schematic 14 ns later. The crossing ss, 1.08 V, 85 C
with bcs passives took 20.4 ns on the extracted core.

Cause, read from the node voltages of a typical schematic run: when the pulse ends, pbias is still
14 mV high (the fold node rises late in the pulse, once `out` is charged, and its step reaches the
source units' gates). The wake leg that sets the follower's gate takes its current from pbias, so
`fgate` was left 22 mV low, and `drive` settles 9 mV lower after the inputs are let go. The
coupling capacitor keeps that error, and only the weak gate XMWK (0.3u/0.6u, about 65 kohm) took it
back, in series with the 15 kohm of the replica.

Fix: XMWK at l=0.13u (about 15 kohm), which puts the coupling corner near 5 MHz and takes the
error back over about 30 ns. The cost, on the extracted core at typical (`signoff sim` of ac, droop
and resonance): C_eff at 150 MHz 87.9 to 85.9 pF, droop reduction 22.2 to 21.9 %, peak impedance
reduction 15.4 to 15.0 dB. The wake at ss, 1.08 V, 85 C, bcs went from 20.4 to 14.6 ns (`signoff sim`
of records/crossings.toml). In runs of the extracted netlist at that crossing with only XMWK
changed, 1.5u/0.6u gave 13.9 ns and 0.6u/0.13u 13.3 ns; 0.3u/0.13u keeps the drawn device's
width.
