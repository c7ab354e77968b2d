Wrong decisions and missed switch closings from the integration method
======================================================================

In the integrator testbench, with the comparator inputs held 100 mV apart, the StrongARM latch decided
correctly and then flipped within 1 ns at the first decision after release. Both outputs had started
to fall together, and the regeneration then ran the wrong way. The same deck with method=gear decided
correctly every time. Trapezoidal integration with xmu = 0.4 still flipped one decision in two, and so
did gear once trtol, vntol, abstol or chgtol were loosened to shorten the 256-clock run.

In the wake testbench at ss_cold with gear and trtol = 10, the bootstrapped CMFB switches failed to
close after every second non-overlap gap of the wake hold, so the outputs were not held at VCM and
wake took 7.1 us. With the default tolerances the same circuit closed every time, and wake took
1.9 us.

Every transient deck of the modulator and the integrators now runs with method=gear at ngspice's
default tolerances. Only the step ceiling is raised, to 20 ns, where nothing switches.

The default trtol of 7 was not enough either: with some extraction orders the same failure came back
in the wake hold at ss_cold, and the wake bench now runs with trtol = 1 (note on the wake step
control).
