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

Bypass at a tighter reltol
--------------------------

Bypass skips a device while its terminal voltages and currents move less than reltol of their size, so
reltol 1e-4 holds it to changes ten times smaller. With trtol at 30, the truncation-error bound, which
scales with trtol times reltol, is that of trtol 3 at reltol 1e-3. ``signoff sim`` of mod_dc at the
four corners with these settings (build/runs/byp2, four runs at a time) made no wrong decision, counted
185 ones at every corner, and gave the table's common-mode errors, each within 0.6 mV of the clean-clone
CI run of commit 64f81eb without bypass, in both directions. The first clock at which the model and the
transistors differ came out at 53, 28, 53 and 14, as in that run. The 256-clock decks now use these
settings. The wake bench was tried with the same pair (reltol 1e-4, trtol 10 in place of trtol 1) and
its static error of integrator 1 at tt fell from 2.03 to 0.74 mV (build/runs/wb), so it keeps running
without bypass. The run folders named here are under build/runs of
the working copies that held each variant.

.. list-table:: output common-mode error over the last 64 clocks, mV, integrator 1 / integrator 2
   :header-rows: 1

   * - settings
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - no bypass, trtol 3 (clean-clone CI run of commit 64f81eb)
     - 3.57 / 3.27
     - 2.04 / 1.79
     - 2.60 / 2.47
     - 4.07 / 3.72
   * - bypass, reltol 1e-3, trtol 3 (build/runs/byp)
     - 7.06 / 8.99
     - 4.17 / 5.65
     - 7.71 / 9.60
     - 7.38 / 9.31
   * - bypass, reltol 1e-4, trtol 30 (build/runs/byp2, in use)
     - 2.99 / 3.18
     - 1.66 / 1.99
     - 2.99 / 3.00
     - 3.69 / 3.94
   * - bypass, reltol 1e-4, trtol 30 (clean-clone CI run of commit 1d9fba7)
     - 2.99 / 3.20
     - 1.67 / 1.98
     - 3.07 / 3.05
     - 3.74 / 4.07
