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
block from its schematic, as in the sign-off run. The two right-hand columns are the passive crossings of the table above for that
bench.

.. list-table::
   :header-rows: 1
   :widths: 12 20 12 10 10 10 13 13

   * - bench
     - row
     - limit
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - slow, low passives
     - fast, high passives
   * - ota_loop
     - pm_int1_sample
     - ≥ 55 deg
     - 78.85
     - 78.84
     - 75.84
     - 77.41
     - 80.28
   * - ota_loop
     - pm_int1_integrate
     - ≥ 55 deg
     - 85.22
     - 85.27
     - 83.42
     - 84.43
     - 86.07
   * - ota_loop
     - pm_int2_sample
     - ≥ 55 deg
     - 79.85
     - 80.24
     - 77.83
     - 79.11
     - 81
   * - ota_loop
     - pm_int2_integrate
     - ≥ 55 deg
     - 85.42
     - 85.41
     - 84.02
     - 84.75
     - 86.07
   * - ota_loop
     - cm_pm_int1
     - ≥ 45 deg
     - 82.73
     - 84.31
     - 82.77
     - 83.99
     - 83.23
   * - ota_loop
     - cm_pm_int2
     - ≥ 45 deg
     - 80.28
     - 82.07
     - 80.52
     - 81.68
     - 80.82
   * - ota_loop
     - ota_gain_over_swing
     - ≥ 60 dB
     - 67.91
     - 57.21
     - 69.87
     - 65.09
     - 62.73
   * - ota_loop
     - tail_headroom
     - ≥ 50 mV
     - 632.3
     - 362.8
     - 623.5
     - 240.5
     - 420.2
   * - bootsw_ron
     - bootsw_on_resistance
     - ≤ 5000 ohm
     - 830.6
     - 1383
     - 640
     - 2293
     - 591.7
   * - bootsw_ron
     - bootsw_gate_stress
     - ≥ 0 V
     - 0.2756
     - 0.2956
     - 0.3324
     - 0.3033
     - 0.2465
   * - bootsw_ron
     - bootsw_gate_stress_step
     - ≥ 0 V
     - 0.05754
     - 0.08376
     - 0.1312
     - 0.1082
     - 0.05403
   * - comparator
     - comparator_decision
     - ≤ 30 ns
     - 1.767
     - 1.252
     - 0.9659
     - 2.786
     - 1.004
   * - comparator
     - dac_select_exclusive
     - ≤ 0.1 V
     - 7.283e-06
     - 7.485e-06
     - 3.314e-06
     - 4.822e-06
     - 8.697e-06
   * - clock_phases
     - nonoverlap_min
     - ≥ 4 ns
     - 7.42
     - 5.518
     - 4.443
     - 4.906
     - 8.634
   * - clock_phases
     - nonoverlap_max
     - ≤ 10 ns
     - 7.467
     - 5.564
     - 4.477
     - 4.937
     - 8.672
   * - clock_phases
     - phase_width_p1
     - ≥ 225 ns
     - 239.7
     - 242.6
     - 243.9
     - 243.5
     - 237.6
   * - clock_phases
     - phase_width_p2
     - ≥ 225 ns
     - 238.6
     - 241.6
     - 243
     - 242.6
     - 236.3
   * - clock_phases
     - wake_release
     - 2.0 to 2.5 us
     - 2.151
     - 2.151
     - 2.151
     - 2.151
     - 2.151
   * - clock_phases
     - clock_pd_current
     - ≤ 0.4 uA
     - 0.1402
     - 0.1236
     - 0.151
     - 0.1477
     - 0.1115
   * - bias_start
     - bias_start_ramp
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_start
     - bias_start_pd
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_start
     - bias_settle
     - ≤ 1.5 us
     - 1.036
     - 1.074
     - 0.8743
     - 1.205
     - 1.091
   * - integ_step
     - settle_int1
     - ≤ 200 ns
     - 205.1
     - 106.4
     - 108.6
     - 132.3
     - 159.5
   * - integ_step
     - settle_int2
     - ≤ 200 ns
     - 105
     - 68.8
     - 62.23
     - 72.22
     - 103.2
   * - integ_step
     - summing_node_min
     - ≥ -0.15 V
     - -0.1209
     - -0.1075
     - -0.1173
     - -0.1022
     - -0.1142
   * - integ_step
     - top_plate_min
     - ≥ -0.15 V
     - -0.1282
     - -0.122
     - -0.1225
     - -0.1054
     - -0.1251
   * - integ_step
     - settle_int1_target
     - ≤ 150 ns
     - 205.1
     - 106.4
     - 108.6
     - 132.3
     - 159.5
   * - integ_step
     - settle_int2_target
     - ≤ 150 ns
     - 105
     - 68.8
     - 62.23
     - 72.22
     - 103.2

Misses
------

**Integrator 1 settling at ss_cold_high.** Integrator 1 takes 205 ns against the specification's
200 ns, where it takes 186 ns at ss_cold (1.62 V) in a single integ_step run on the same circuits.
Its summing node dips to -0.121 V against -0.080 V at ss_cold, so the plates move faster at 1.98 V.
The VREFN select bootsw sits in the source of each NMOS limiter, and its on-resistance is lower at
the higher supply (0.74 to 0.83 kOhm at ss_cold_high in bootsw_ron), so the limiter comes closer to
its nominal 1.25 times the OTA's top-source current (design review, D4) while the OTA has its least
current. The same run misses the project's 150 ns target there and at ff_highrc_hot_low (159 ns).
The case stands in signoff/pending.

**OTA gain at ff_hot_low.** The gain over the +-0.23 V swing is 57.2 dB against the project's 60 dB,
where ff_hot (1.98 V) gives 62.3 dB in a single ota_loop run on the same circuits and ff_highrc_hot_low (1.62 V, high
passives) 62.7 dB here. The loss needs both the low supply and the larger current that low
resistors set in the bias core (bias_start draws 40.6 uA of bias supply at ff_hot_low). The drawn
OTA's 8 um long sinks and its PMOS cascodes leave saturation at the ends of the swing (note on the
OTA swing at higher current). The case stands in signoff/pending.

**OTA gain at ss_lowrc_hot_low.** The table's run did not take ota_loop to this corner. A later
run on the same netlist (note on the crossing attempts) gives 53.8 dB there, below the ff_hot_low
figure, for the same reason: the current of low resistors at 85 C and 1.62 V. `make crossings` now
runs ota_loop at this corner as well, and the case stands in signoff/pending.

Three recorded attempts on each of these misses are in the note on the crossing attempts. The only
changes that met a row used a diffusion resistor in the bias core, which is not among the devices that
the specification allows.

Every other row is met at every crossing, the summing-node and top-plate minima among them (-0.102
to -0.128 V).

Run
---

The table comes from one run of ``make crossings``, which calls ``signoff sim
signoff/crossings/crossings.toml BENCH --corner CORNERS -j 5`` for each bench after ``make extract``,
on the working tree just before commit f32f177, whose circuits and benches that commit holds unchanged. It took 3 minutes
31 seconds of wall time on 8 cores. The comparisons with ss_cold and ff_hot above are single runs of
integ_step and ota_loop at those corners on the same circuits.
