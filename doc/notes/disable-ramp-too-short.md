# Edges of a few nanoseconds made the disable step worse

The first attempt at ramping the macro's current off slowed the enable driver's falling edge to
about 2 ns and en_b's rising edge to about 4 ns. The disable step at typical grew from 18.3 to
20.9 mV. The tail and source currents still stopped within about 1.5 ns, under a quarter of the
grid's 6.5 ns period, and the slower en let the follower's gate pull-up (XPU) act while the source
still ran, so `out` was pushed up by 0.1 V and the load returned its charge to the grid at the same
moment.

Fix: the currents go in order, each over several grid periods. en_b rises on a weak PMOS and takes
the driver's source down over about 8 ns. The trim enables fall on weak NMOS devices and take the
trim segments of the tail and the source with them. en itself falls fast but only after a delay
(see the note on short EN lows), so only the eight base tail units switch at once. The clamp rises
over about 150 ns at typical, so `out` discharges over about 10 ns instead of in one burst. The
disable step is now 6 to 12 mV at the four corners.
