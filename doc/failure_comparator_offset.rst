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
capacitors. The comparator's common-mode kick on integrator 2's outputs grows with the pair's gate
capacitance, and the switched-capacitor CMFB removes it slowly at ss_cold.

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

Attempt 2 meets both rows in these single runs, and wake matches the old pair's 2.12 µs. It is not in
the netlist yet, because the whole sign-off has not been run with it, and attempt 1 showed that wake
at ss_cold moves by microseconds with the order in which the extraction lists the OTA's capacitors.
