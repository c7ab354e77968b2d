Offset bench's step control at 85 C
===================================

``make offset-drift`` gave no value for one of its 60 runs: mismatch sample 7 at tt, 85 C and 1.62 V.
The offset bench stopped with "integrator 1 left its drift line by 0.0350721 V: the bit pattern
broke". The same sample gave values at the other corners.

Cause
-----

The deck of that run, run by hand with more nodes saved, had the right bits, but integrator 1 moved by
about half a DAC step (75 and 79 mV instead of 150 mV) on two clocks, the first after the release and
the second of the first pair of zeros. Each time it first kicked the wrong way at the start of p2. The
same deck with trtol = 1 gave an offset of -1.123 mV and a straight drift line, so the half steps were
the default trtol of 7 taking a drive edge in too coarse a step, as in the note on the wake step
control.

Fix
---

The offset bench runs with trtol = 1, which took 35 s of transient analysis for that deck against 28 s.
``make offset-drift`` and the CI run's 30 samples at tt use the same deck.
