# The frames record stopped on its own time scale

`make frames` failed at slow_cold after the bias changes: the frame reader found the time scale of
the model's transient not rising strictly. ngspice takes steps of well under a femtosecond at the
enable edges (near 450 ns), and wrdata with nine digits prints neighbouring points with the same
time. The reader refuses such a file, as it should, since a measurement on it is not defined.

Fix: the frames deck linearizes the transient onto its 0.1 ns step before writing it. A rerun at
slow_cold gave the same figures as the last good record to the printed digits (first droop 31.1 and
96.4 mV, ripple 26.4 and 160 mV p-p, energy 10.4 and 6.48 nJ, enabled and plain).
