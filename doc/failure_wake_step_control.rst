Wake held up by a time step across the CMFB drive edges
=======================================================

The wake bench at ss_cold gave wake times from 1.62 us to 6.62 us for the same netlist, depending on
the order in which the extraction lists the OTA's capacitors (``signoff sim`` of wake at ss_cold on
copies of commit 0b324e1 with the extraction of four clean clones): 4.62, 1.62, 4.12 and 1.62 us with
the comparator pair of 1 um by 0.15 um, and 1.62, 6.62, 1.62 and 1.87 us with a pair of 2 um by
0.3 um. The comparator note had taken the slow runs for an effect of the larger pair.

Cause
-----

In the slow runs the bootstrapped switches of integrator 1's CMFB stopped closing for part of the
wake hold. In the run at 6.62 us all four of them (xs1, xs2, xs3p, xs4) left their gates at -0.08 V
from 1.39 us to 2.13 us after PD fell, with c1 and c2 high, so the outputs were not held at VCM (both
common modes stayed near +120 mV) and the b plates drifted to 0.3 V. In the run at 4.62 us they stopped
from about 1.2 us to 1.65 us, and when they closed again they pulled VBCM, which both integrators
share, from 0.792 V to 0.695 V. Both common modes then took microseconds to return.

The saved time points show why: ngspice took one 0.7 ns step across the 1 ns rise of c1 and c2, from
c1 = 0 to c1 = 1.38 V. In that one step the start device xzstart and the hold-off device xzup of
each switch ended in the wrong branch: z stayed at the top plate, the bottom plate floated up to
0.7 V, and xzstart, now with only 0.8 V of gate drive, could no longer pull z down. That state holds
until the drive falls. The same switch, started from the state saved just before that edge and driven
by the saved c1 waveform, closes in under 1 ns when the step is fine (isolated bench of bootref at
ss_cold).

The note on the integration method had met the same failure with trtol = 10 and taken the default
trtol of 7 for safe; it is not safe at ss_cold.

Fix
---

The wake bench now runs with ``trtol=1``, so the truncation-error control takes the drive edges in
short steps. It costs about a third more time: 109 to 112 s for wake at ss_cold against 78 to 86 s
before (``signoff sim`` on working copies under similar load).

With it ``signoff sim`` of wake at ss_cold gave 1.624 us for the old comparator pair (one extraction
order), for 4 um by 0.5 um (three orders) and for 2 um by 0.3 um (one order), with static common-mode
errors of 1.66 to 1.72 mV for integrator 1. The decks of the two slowest cases (4.62 us and 6.62 us),
run by hand with ``trtol=1`` added, gave 1.624 us each.

The 256-clock benches (mod_dc, mod_dc_neg and the agreement run) keep the default trtol, because
mod_dc at tt took 698 s of transient analysis with ``trtol=1`` against its 480 s budget (note on
simulation time), and gave the same 185 ones of 256 as with the default.

The bootstrapped switch still has a stable state with the gate low and the bottom plate high, which
only a coarse step reaches in these benches. A start that cannot reach it (a bottom-plate discharge
held until the gate has risen) is a change to a cell used in every switched-capacitor path and is
not made here.
