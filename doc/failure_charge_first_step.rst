First charge step after the wake hold
=====================================

The charge-transfer run was shortened to seven integrate phases, all of them measured from the release
on (input 0, 0, 1, -1, -0.5, 0.5, -1 of full scale, bit 0, 1 alternating), without the two warm-up
phases of the 8.7 us deck. The first phase (input 0, bit 0, ideal step +0.15 V) came out at -407.6 ppm
at tt and -715.2 ppm at ss_hot. The same input and bit later in the 8.7 us run, after a bit-1 phase,
gave -387.5 and -675.4 ppm. The spread kept its value, because the first step lies inside the range of
the other bit-0 steps, but the fit of the charge error moved by up to 6.6 ppm at tt and 11.6 ppm at
ss_hot over the input range of -0.3 to +0.3 V (hand runs of the charge-transfer deck with signoff's
header and spice initialisation, build/runs/charge/r1).

Cause
-----

The comparator inputs held bit 0 through the whole wake hold, so the first measured step was the only
bit-0 step that did not follow a bit-1 phase. A step follows the bit of the phase before it, not its
input: the step at -0.5 of full scale with bit 0 came out at -408.5 ppm after input 0 and at -408.0 ppm
after input -1 (tt, both after bit 1). The mechanism was not traced further.

Fix
---

The comparator inputs now give bit 1 in the last phase of the wake hold, and every phase after the
release is measured. The first step then came out at -383.6 ppm at tt and -671.4 ppm at ss_hot, and the
fit moved by 1.1 and 4.8 ppm from the 8.7 us run (build/runs/charge/r4). One discarded phase at input
+1 and bit 1 after the release gave -381.8 ppm at tt as well, at the cost of one more clock
(build/runs/charge/r2/s8_coarse_tt).

The bit of the last hold phase is still felt later in the run at ss_hot. There the other steps moved by
0.2 to 3.1 ppm against the runs with bit 0 in the hold, and the spread by 0.00043 % (0.02230 % against
0.02273 %). At tt they moved by at most 1.1 ppm.
