# Inputs under the wake tap at slow_cold

The wake divider's tap sits a few millivolts under the main tap on purpose, so that the charge the
input switches release when they open brings the inputs back towards the tap. At slow_cold the pulse
is 11.9 ns long and the inputs end it on the wake tap, where the switches release almost nothing.

With the capacitors on the timing nodes and the header turned on after the footer, the inputs read
-5.03 mV at slow_cold (scratch copy of the wake deck, extracted core, code 4), against -4.73 mV
before and the 5 mV of inputs_common_mode. The capacitors and the header each moved it by about
0.3 mV, and a wider footer gate drive moved it back by about the same.

Cause: before the change the inputs were still about 0.5 mV above the wake tap and falling when the pulse
ended. With the footer acting alone first they settle sooner, so they reach the wake tap itself,
5.1 mV under the main tap at slow_cold. The figure then reads the wake tap's offset, not the
settling.

Fix: XMwf, the wake divider's footer, is 9.5u instead of 10.5u. Its larger share of the lower arm
raises the wake tap by about 1.1 mV at slow_cold. In the same scratch runs 12u and 13.5u moved the
error the wrong way, to -6.92 and -8.19 mV. `signoff sim` of the wake bench then gives -3.87 mV at
slow_cold, -2.52 mV at slow and 3.77 mV at ff, 1.08 V, 85 C, so both ends of the row have 1.1 mV or
more to spare.
