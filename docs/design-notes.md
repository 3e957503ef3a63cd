# khn_biquad — design notes

One note per design failure met: symptom, cause, fix. Figures name the run that made them.

## Bench measurements

- **THD floor of −57 dB on an ideal circuit.** Symptom: the thd bench read −57 dB on ideal
  stand-in blocks (a development run outside the project). Cause: the Fourier window was not a
  whole number of periods on the 5 ns sample grid, so the 2.4 µA quiescent current leaked into the
  harmonic bins. Fix: the time step is a 400th of the period, the window is 10 whole periods on
  that grid, and the window's mean is removed first; the ideal floor is then −71 dB, and
  tests/test_bench_measures.py holds a known −40 dB third harmonic to 0.1 dB.
- **An X2 offset figure that vanished.** Symptom: the ac bench stopped with "no such variable"
  for x2_offset_mv. Cause: a vector made in the operating-point plot is not visible once `ac`
  makes a new plot. Fix: the figure is printed right after `op`.
