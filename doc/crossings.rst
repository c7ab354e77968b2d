Crossings
=========

The four locked corners pair slow transistors with the low supply and fast transistors with the high
supply, and the resistors and capacitors follow the transistors. The specification's ranges (1.62 to
1.98 V, -40 to 85 C, passives at either extreme) allow other combinations. Each block's shortest bench
is run once at those crossings, outside CI, by ``make crossings``. The configuration
signoff/crossings/crossings.toml includes signoff/azuregauge.toml and adds the crossings as corners,
so every row of the project is judged there with its own limit. Only the named corners are simulated.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
     - benches
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
     - all six
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - all six
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - low
     - all six
   * - ss_lowrc_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - ota_loop, comparator, bias_start, integ_step
   * - ss_lowrc_hot_low
     - ss
     - 1.62 V
     - 85 C
     - low
     - bootsw_ron
   * - ss_lowrc_hot_high
     - ss
     - 1.98 V
     - 85 C
     - low
     - clock_phases
   * - ff_highrc_hot_low
     - ff
     - 1.62 V
     - 85 C
     - high
     - ota_loop, integ_step
   * - ff_highrc_hot_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - comparator, bias_start
   * - ff_highrc_cold_high
     - ff
     - 1.98 V
     - -40 C
     - high
     - bootsw_ron
   * - ff_highrc_cold_low
     - ff
     - 1.62 V
     - -40 C
     - high
     - clock_phases

Passives against transistors
----------------------------

Slow transistors with low passives, and fast transistors with high passives, are run at the supply and
temperature that are worst for each block.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - blocks
     - bench
     - slow, low passives
     - fast, high passives
     - reason
   * - ota, cmfb
     - ota_loop
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - Low resistors raise the constant-gm current and low capacitors lighten the load, so the tail has
       the least headroom and the loop the highest crossover where the input pair's threshold is
       highest. The gain over the output swing is lowest hot, and the low supply leaves the output
       branches the least room.
   * - bootsw, bootref
     - bootsw_ron
     - 1.62 V, 85 C
     - 1.98 V, -40 C
     - The on-resistance is highest at ss and 85 C, and a small boost capacitor loses more of its
       boost to the switch gate. The boosted gate comes closest to its stress limit with the largest
       boost capacitor at the highest supply, and junctions discharge it least when cold.
   * - strongarm, srlatch
     - comparator
     - 1.62 V, -40 C
     - 1.98 V, 85 C
     - The decision is slowest at ss, cold and low supply. The exclusive DAC select relies on gate
       thresholds, which are lowest against the supply when fast, hot and at 1.98 V.
   * - clockgen
     - clock_phases
     - 1.98 V, 85 C
     - 1.62 V, -40 C
     - The non-overlap is an RC delay plus gate delays. Low passives with the fastest gates that ss
       allows give the shortest gap, and the locked corners already put the shortest gap at fast, hot
       and high supply. High passives with the slowest gates that ff allows give the longest gap and
       the shortest phases.
   * - bias
     - bias_start
     - 1.62 V, -40 C
     - 1.98 V, 85 C
     - The core and its start-up branch have the least supply above the highest thresholds at ss, cold
       and low supply. A high resistor gives the least core current and the slowest settling, and the
       start-up injector leaks most at ff, hot and high supply.
   * - integrator1, integrator2
     - integ_step
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - Settling was slowest at ss_cold. A high resistor gives the least bias current and high
       capacitors the largest load, and mobility is lowest hot.

Results
-------

Every figure comes from transistors, with the OTA simulated from its extracted layout and every other
block from its schematic, as in the sign-off run. Each bench has its own table, with the three crossed
corners first and then its passive crossings from the table above. doc/crossings_table.py wrote the
tables from the run folders of ``make crossings``.

**bias_start**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_hot_high
     - ss_lowrc_cold_low
   * - bias_start_ramp
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_start_pd
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_settle
     - ≤ 1.5 us
     - 0.7198
     - 0.9876
     - 0.7611
     - 1.278
     - 0.8526

**bootsw_ron**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_cold_high
     - ss_lowrc_hot_low
   * - bootsw_on_resistance
     - ≤ 5000 ohm
     - 640
     - 1383
     - 830.6
     - 591.7
     - 2293
   * - bootsw_gate_stress
     - ≥ 0 V
     - 0.3324
     - 0.2956
     - 0.2756
     - 0.2465
     - 0.3033
   * - bootsw_gate_stress_step
     - ≥ 0 V
     - 0.1312
     - 0.08376
     - 0.05754
     - 0.05403
     - 0.1082

**clock_phases**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_cold_low
     - ss_lowrc_hot_high
   * - nonoverlap_min
     - ≥ 4 ns
     - 4.443
     - 5.518
     - 7.42
     - 8.634
     - 4.906
   * - nonoverlap_max
     - ≤ 10 ns
     - 4.477
     - 5.564
     - 7.467
     - 8.672
     - 4.937
   * - phase_width_p1
     - ≥ 225 ns
     - 243.9
     - 242.6
     - 239.7
     - 237.6
     - 243.5
   * - phase_width_p2
     - ≥ 225 ns
     - 243
     - 241.6
     - 238.6
     - 236.3
     - 242.6
   * - wake_release
     - 2 to 2.5 us
     - 2.151
     - 2.151
     - 2.151
     - 2.151
     - 2.151
   * - clock_pd_current
     - ≤ 0.4 uA
     - 0.1509
     - 0.1236
     - 0.1401
     - 0.1114
     - 0.1476

**comparator**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_hot_high
     - ss_lowrc_cold_low
   * - comparator_decision
     - ≤ 30 ns
     - 0.9588
     - 1.296
     - 1.418
     - 0.9739
     - 2.053
   * - dac_select_exclusive
     - ≤ 0.1 V
     - 3.313e-06
     - 7.485e-06
     - 7.283e-06
     - 8.695e-06
     - 4.822e-06

**integ_step**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_hot_low
     - ss_lowrc_cold_low
   * - settle_int1
     - ≤ 200 ns
     - 87.19
     - 92.02
     - 166.1
     - 129.2
     - 110.4
   * - settle_int2
     - ≤ 200 ns
     - 54.18
     - 59.76
     - 95.27
     - 84.35
     - 66.91
   * - summing_node_min
     - ≥ -0.15 V
     - -0.09256
     - -0.08537
     - -0.09696
     - -0.09056
     - -0.08595
   * - top_plate_min
     - ≥ -0.15 V
     - -0.1226
     - -0.1137
     - -0.1192
     - -0.1161
     - -0.09736
   * - settle_int1_target
     - ≤ 150 ns
     - 87.19
     - 92.02
     - 166.1
     - 129.2
     - 110.4
   * - settle_int2_target
     - ≤ 150 ns
     - 54.18
     - 59.76
     - 95.27
     - 84.35
     - 66.91

**ota_loop**

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_highrc_hot_low
     - ss_lowrc_cold_low
     - ss_lowrc_hot_low
   * - pm_int1_sample
     - ≥ 55 deg
     - 85.81
     - 89.82
     - 89.21
     - 90.91
     - 87.48
     - 91.9
   * - pm_int1_integrate
     - ≥ 55 deg
     - 82.01
     - 83.92
     - 83.81
     - 84.84
     - 82.92
     - 84.12
   * - pm_int2_sample
     - ≥ 55 deg
     - 87.44
     - 90.52
     - 90
     - 91.29
     - 88.72
     - 92.35
   * - pm_int2_integrate
     - ≥ 55 deg
     - 83.33
     - 84.62
     - 84.57
     - 85.25
     - 83.95
     - 84.7
   * - cm_pm_int1
     - ≥ 45 deg
     - 80.7
     - 82.43
     - 81.03
     - 82.54
     - 81.22
     - 82.53
   * - cm_pm_int2
     - ≥ 45 deg
     - 76.36
     - 78.05
     - 76.87
     - 78.15
     - 77.02
     - 78.14
   * - ota_gain_over_swing
     - ≥ 60 dB
     - 69.87
     - 57.21
     - 67.91
     - 62.73
     - 65.09
     - 53.83
   * - tail_headroom
     - ≥ 50 mV
     - 623.5
     - 362.8
     - 632.3
     - 420.2
     - 240.5
     - 324.7


Misses
------

**Integrator 1 settling at ss_cold_high.** With the class-AB top drive (note on the class-AB drive of
the OTA's top sources) integrator 1 settles in 166.1 ns at ss_cold_high, within the specification's
200 ns, where the drawn folded cascode before it took 205 ns. The project's 150 ns target, set for the
locked corners, is missed there. The case stands in signoff/pending as that target's crossing.

**OTA gain at ff_hot_low and ss_lowrc_hot_low.** The gain over the +-0.23 V swing is 57.2 dB at
ff_hot_low and 53.8 dB at ss_lowrc_hot_low against the project's 60 dB, where ff_hot (1.98 V) gives
62.3 dB and ss_hot 60.8 dB in single ota_loop runs on the same circuits. The loss needs both the low
supply and the larger current that low resistors set in the bias core. The top sources and PMOS
cascodes leave saturation at the high end of the swing, and the sinks at the low end (note on the OTA
swing at higher current). The bench reads this gain with the top gates on vbp, the hold phase's DC
state, because a DC sweep can't hold the integrate phase's floating gates; in the integrate phase the
top drive adds to the transconductance but not to the output resistance. Both cases stand in
signoff/pending.

Three recorded attempts on each of these misses are in the note on the crossing attempts. The only
changes that met a row used a diffusion resistor in the bias core, which is not among the devices that
the specification allows.

Every other row is met at every crossing, the summing-node and top-plate minima among them (-0.085
to -0.123 V).

Run
---

The tables come from one run of ``make crossings``, which calls ``signoff sim
signoff/crossings/crossings.toml BENCH --corner CORNERS -j 5`` for each bench after ``make extract``,
on the working tree just before commit 1ba713c, whose circuits and benches that commit holds
unchanged. It took about five minutes of wall time on 8 cores, with two other simulations beside it.
