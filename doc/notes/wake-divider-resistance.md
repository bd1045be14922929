# A 600 ohm wake divider left the inputs short of the tap at fast

To lower the supply step of the enable, the wake divider's current was cut by raising its units.
Doubling them (400 ohm Thevenin, 0.64 mA at typical) kept the inputs within 4.1 mV of the tap at the
end of the pulse at slow_cold and 1.3 mV at fast. Tripling them (600 ohm, 0.43 mA) left the inputs
7.6 mV above the tap at fast, against the 5 mV row. At fast the pulse is only 6.2 ns, and the
footer, which now turns on over about 2 ns, takes part of it.

Fix: the divider stays at twice its first resistance. Its current now ramps on through a weak
footer gate and ramps off over about 5 ns after the pulse, and the header lets go only after the
footer, so neither edge is a step.
