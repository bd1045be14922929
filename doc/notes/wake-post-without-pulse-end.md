# The wake bench gave no figure when the pulse never ended

With the NAND of the pulse generator fed from an even tap, `wake_b` falls about 9 ns after EN and
stays low, so the wake legs never turn off. The wake bench's post-processing looked for the rising
edge of `wake_b` and stopped with NoEvent, so the wake row had no value at any corner. A row with
no value is not a failing figure, and `out` alone settles within 14.6 ns there (recomputed from the
waveform at typical), inside the 20 ns limit.

Fix: when the pulse does not end inside the run, the post prints the time from EN to the end of the
run as a lower bound of settle_ns and of the pulse width, and no input figure, since there is no end
of the pulse to read them after. The macro is not in its enabled state while the wake legs are on,
so its wake time is at least that long. At typical the even-tap copy now reads 99.9 ns (`signoff sim
signoff/coupledecap.toml wake` on a patched copy, extracted core), and every figure of a pulse that
ends is as before.
