Conversion common mode moved by device bypass
=============================================

The 256-clock bench at +0.45 full scale reads both integrators' output common mode just before each
fall of p1 and p2 over its last 64 clocks, where the wake bench reads it too. With device bypass, as the
256-clock decks ran before, ``signoff sim`` of mod_dc gave 7.9 / 7.9 mV (integrator 1 / 2) at tt,
3.8 / 6.6 mV at ss_cold, 6.3 / 5.5 mV at ss_hot and 8.5 / 10.7 mV at ff_hot, against the project's
10 mV. A first reading 5 ns before each rise of p1 gave 17 mV at tt, because p2 falls about 9 ns before
p1 rises and the outputs are still ringing from that edge there; the reads now follow the phase ends.

Cause
-----

The common mode at the phase ends moves with the differential output (a part that grows with its
square, up to about 17 mV/V² on integrator 2 at ff_hot) and by about 1.5 mV rms from clock to clock
around that. To tell the circuit from the step control, the ff_hot deck of that run was cut to 40 us and
run by hand three times with signoff's init, and the last 32 of its 70 clocks were read in the same way:

.. list-table::
   :header-rows: 1

   * - settings
     - integrator 1, largest / mean
     - integrator 2, largest / mean
     - transient analysis
   * - bypass, default trtol (as the decks were)
     - 9.49 / 3.56 mV
     - 9.63 / 5.23 mV
     - 139 s
   * - no bypass, default trtol
     - 5.21 / 2.78 mV
     - 4.78 / 2.52 mV
     - 192 s
   * - no bypass, trtol = 1
     - 3.94 / 2.64 mV
     - 3.58 / 2.37 mV
     - 273 s

The same clocks of the full bypass run read 9.49 and 9.63 mV, so the cut run is the full run's start.
Bypass skips the evaluation of devices whose terminals moved less than the tolerances, and the CMFB's
small charge steps are of that kind, so about half of the error was numerical. The wake bench had
shown the same with bypass (its static error at ff_hot doubled), which is why it runs without it.

Fix
---

mod_dc and mod_dc_neg run without device bypass, at the default trtol, which the table shows within
about 1.3 mV of trtol = 1 at 1.4 times less time. The run takes longer, so the 256-clock run stays
over its 8-minute budget (the simulation time note and the pending list).
