Comparator offset under mismatch
================================

Thirty mismatch samples of the comparator at tt gave an input-referred offset of −4.2 mV mean and
34.5 mV sigma, a 3σ of 103 mV against the project's ±40 mV. The input pair is 1 µm by 0.15 µm, chosen
for a small kickback, and its threshold mismatch alone has a sigma of about 29 mV. The loop moves
integrator 2's output by the offset, and that output must stay within the ±0.23 V over which the OTA
gain holds.

Attempt 1 made the pair 4 µm by 0.5 µm, 13 times the gate area. The same 30 samples gave a sigma of
6.3 mV and a mean ± 3σ of −20.1 / +17.7 mV, and the decision at 1 mV took 2.05 ns at ss_cold against
2.8 ns before (clean-clone CI run of commit 36effc6). The kickback onto integrator 2's output was 5.6
to 12.8 mV over the four corners.

The larger pair broke the wake row at ss_cold. Without device bypass in the wake bench, both
integrators' common modes left the ±10 mV band until 5.12 µs after PD fell (clean-clone CI run of
commit 64709b0) and 7.62 µs in a run of the same tree whose extraction lists the OTA's capacitors in
another order, against the 5 µs limit. The same bench with the old pair gave 2.12 µs
(`signoff sim` of wake at ss_cold on a copy of that tree with the old comparator). During the wake
hold the common modes rose to about 120 mV, and after the release they took several microseconds to
return. Integrator 1 followed integrator 2, which it reaches through integrator 2's sampling
capacitors. That was taken for the comparator's common-mode kick on integrator 2's outputs, which
grows with the pair's gate capacitance; the section on wake below shows that it was not.

The pair is back at 1 µm by 0.15 µm, and the offset row stands in signoff/pending.

Two smaller steps in area followed, each on a copy of commit 0b324e1 with only the pair changed
(`signoff sim` of comparator_offset with 30 samples at tt, and of wake at ss_cold):

.. list-table::
   :header-rows: 1

   * - attempt
     - pair
     - offset, mean ± 3σ
     - wake at ss_cold
   * - 1
     - 4 µm by 0.5 µm
     - −20.1 / +17.7 mV
     - 5.12 µs and 7.62 µs (two extraction orders)
   * - 2
     - 2 µm by 0.3 µm
     - −36.5 / +32.9 mV
     - 2.12 µs
   * - 3
     - 2 µm by 0.5 µm
     - −28.4 / +25.3 mV
     - 5.62 µs

Attempt 2 met both rows in these single runs, and wake matched the old pair's 2.12 µs.

Wake at ss_cold, again
----------------------

Attempt 2 was then run through wake at ss_cold with the extractions of four clean clones, and so was
the old pair. The old pair gave 4.62, 1.62, 4.12 and 1.62 µs and attempt 2 gave 1.62, 6.62, 1.62
and 1.87 µs, so the slow wakes did not follow the pair. They came from the wake bench's step control,
which let a 0.7 ns step cross the CMFB drive edges and left the bootstrapped CMFB switches unstarted
for part of the hold (note on the wake step control). With ``trtol=1`` in the wake bench, wake at
ss_cold was 1.624 µs for the old pair (one extraction order), for attempt 1 (three orders) and for
attempt 2 (one order), and the static common-mode errors were 1.66 to 1.72 mV for integrator 1. The
decks of the two slowest runs above (old pair at 4.62 µs, attempt 2 at 6.62 µs), run by hand with
``trtol=1`` added, gave 1.624 µs each.

Attempt 1, 4 µm by 0.5 µm, is now in the netlist, because it leaves the most room in the offset row.
With it the corrected wake bench gives 0.87 to 1.87 µs over the four corners, and the comparator bench
decides in 0.97 to 2.05 ns with a kick onto integrator 2's outputs of 5.6 to 12.8 mV (``signoff sim``
of wake and comparator at every corner on a working copy). The self-test on transistors passed with
this pair on commit 36effc6, and again on commit 48ce7b4 (128 ones).
