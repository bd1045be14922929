# The delayed enable broke the droop bench's operating point at slow_cold

The first delayed enable driver added two inverters after the delay node (enable, delay node,
squaring inverter, en_pre, en). With it the droop bench at slow_cold stopped before its transient:
gmin stepping and source stepping both failed on the enabled operating point of the two macros on
the grid, and the transient fallback ran out of time step. The wake bench, which solves the same
macro on a 0.1 ohm supply, still converged. Taking the delay capacitor out, swapping it for a
cap_cmim, feeding it through an rppd resistor, or making every device of the chain strong did not
help. Driving en_pre straight from `enable`, with no delay, converged, and so did the previous
weak-edge driver.

Fix: the delay node is driven from `enable_n` instead of `enable`, and its squaring inverter is the
en_pre stage itself, so the driver keeps the stage count it had before. The operating point now
converges at slow_cold. The failure looks like a marginal solver path rather than a defect of the
chain, so a later change on these nets should rerun the droop bench at slow_cold first.
