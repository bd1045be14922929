# The plan's equation left out two supply paths, so the model read 16 to 20 % low

With a, the `drive` pole, A_f and g_o fitted to the block benches, the model's C_eff at 150 MHz was
71.2, 70.7, 81.9 and 68.3 pF at typical, slow, slow_cold and fast, against 85.9, 87.8, 97.4 and
81.8 pF on the extracted macro (`signoff sim signoff/coupledecap.toml model` at the four corners).
The block deck itself, read at its supply, gave 86.5 pF at typical, so the blocks were right and the
decomposition was short.

Cause, read from the block deck's currents at typical and code 3:
- The blocks draw 11.2 mS and -3.9 pF from the supply besides the load's current (the bias network,
  the tail and the driver's own currents follow VDD). In the series form of C_eff a parallel
  conductance raises the figure.
- With `drive` held, the driver moves `out` by -0.15 of the supply (the fold node and the source
  units follow VDD), which adds 0.15 to B. The plan's equation takes the follower as referred to
  VSS only, so its B carries 1 - A_f and nothing more.

Fix: the model carries both, as g_supply and c_supply on the supply current and as feed_gain and
feed_time in the driver's Thevenin voltage, and every response is matched at 150 MHz (A_f there is
0.82 at typical, against 0.76 at 30 MHz, because the follower's gate coupling still rises). The
supply-current term alone brought the error to 4 to 11 %; with the feed as well it is 1.8 to 3.3 %,
the model above the extracted macro, as the schematic blocks are.
