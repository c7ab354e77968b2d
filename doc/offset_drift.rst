Offset drift after calibration
==============================

The offset calibration measures the modulator's offset through the SHORT path and subtracts it from
every word. It is taken at one temperature and supply, so what it leaves is the offset's change from
there. That drift is measured on transistors by ``make offset-drift``, outside CI, for ten mismatch
samples of the offset bench (integrator 1 with its switches, figure vos_mv).

Method
------

Each sample is run at the calibration point (tt, 27 C, 1.8 V) and at -40 C and 85 C, each at 1.62 V and
1.98 V. The process stays typical and the resistors and capacitors nominal, so that only temperature and
supply move. The configuration signoff/drift/drift.toml includes signoff/azuregauge.toml and adds the
four extremes as corners. As in every offset run, the OTA is the project's extraction and the other
cells are schematics. The residual of a sample at a corner is its offset there minus its own offset at
the calibration point.

A sample must draw the same mismatch at every corner. benches/drift.py therefore checks that each
sample's decks carry one seed (sample N has seed N, signoff's default draw), that they differ in the
corner line, the temperature and the supply alone, and that the cells are identical. The target also
runs the offset bench at tt from signoff/azuregauge.toml with the same ten samples, and every value at
the calibration point must equal that plain run's. Any run without a value fails the target.

The temperature coefficients are taken from the calibration point to the mean of both supplies at each
temperature, once toward -40 C (tc_cold) and once toward 85 C (tc_hot). The supply coefficients are the
change from 1.62 V to 1.98 V at each temperature (sc_cold, sc_hot).

Results
-------

Residuals in uV, coefficients in uV/C and uV/V.

.. list-table::
   :header-rows: 1

   * - sample
     - offset at 27 C, 1.8 V (mV)
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
     - tc_cold
     - tc_hot
     - sc_cold
     - sc_hot
   * - 1
     - -2.36674
     - 61.5
     - 43.9
     - 6.3
     - -20.1
     - -0.79
     - -0.12
     - -48.9
     - -73.4
   * - 2
     - -0.05196
     - -68.2
     - -40.3
     - -8.9
     - 30.4
     - 0.81
     - 0.19
     - 77.4
     - 109.3
   * - 3
     - 0.19550
     - -6.3
     - -12.2
     - 11.9
     - -11.7
     - 0.14
     - 0.00
     - -16.3
     - -65.5
   * - 4
     - 0.59818
     - -69.9
     - -39.9
     - 2.0
     - 30.5
     - 0.82
     - 0.28
     - 83.4
     - 79.2
   * - 5
     - -0.79518
     - -73.3
     - -66.3
     - -6.8
     - -7.4
     - 1.04
     - -0.12
     - 19.5
     - -1.8
   * - 6
     - -0.55079
     - 0.1
     - -21.0
     - 23.6
     - 18.3
     - 0.16
     - 0.36
     - -58.7
     - -14.5
   * - 7
     - -1.12713
     - -28.2
     - -20.5
     - no value
     - 10.7
     - 
     - 
     - 
     - 
   * - 8
     - 0.10078
     - -86.6
     - -46.3
     - -5.2
     - 28.7
     - 0.99
     - 0.20
     - 111.7
     - 94.2
   * - 9
     - -1.13029
     - -43.7
     - -44.3
     - 17.6
     - 28.8
     - 0.66
     - 0.40
     - -1.6
     - 31.2
   * - 10
     - 0.75545
     - 4.6
     - -18.5
     - 10.4
     - 12.6
     - 0.10
     - 0.20
     - -64.1
     - 6.3
   * - worst
     - 
     - -86.6
     - -66.3
     - 23.6
     - 30.5
     - 1.04
     - 0.40
     - 111.7
     - 109.3

The largest residual is -0.0866 mV (sample 8 at -40 C and 1.62 V), which is -1210 codes of the ADC
(full scale +-0.6 V is +-2^23 codes, 13,981 codes a millivolt). The drift is larger toward the cold
end, where the worst temperature coefficient is about 1 uV/C against 0.4 uV/C toward 85 C.

Sample 7 gave no value at 85 C and 1.62 V. The bench stopped with "integrator 1 left its drift line by
0.0350721 V: the bit pattern broke". A rerun of that deck with more nodes saved shows integrator 1
moving about half a DAC step (75 mV and 79 mV in place of 150 mV) on the first clock after release and
on the second clock of the first pair of zeros, each time after a short kick the wrong way at the start
of phase 2. The bits themselves were right. The cause is not found yet, so the run stands as a failure
of the target, and the sample's coefficients are left out of the worst values above.

The figures in the table repeat to within about 4 uV only. The same ten samples at tt in the sign-off run
kept in build/signoff/azuregauge differ from this tree's by up to 4.2 uV (sample 6), and their decks differ only in the
order in which the extraction lists the OTA's capacitors. Supply coefficients below about 12 uV/V
are therefore not resolved.

When to calibrate again
-----------------------

The residual after a calibration grows by at most 1.04 uV/C with temperature and 112 uV/V with supply
(the worst of the nine complete samples). To keep the residual within the converter's in-band noise
target of 12 uV rms, calibrate again when 1.04 uV/C times the temperature change plus 112 uV/V times the
supply change exceeds 12 uV. Alone, that is a temperature change of more than 10 C or a supply change of
more than 100 mV, and 5 C with 50 mV where both move.

Run
---

The table comes from one run of ``make offset-drift`` after ``make extract``, in the run folder
build/runs/drift/. It calls ``signoff sim signoff/azuregauge.toml offset --corner tt --samples 10 -j 3``
(build/runs/drift/plain), then ``signoff sim signoff/drift/drift.toml offset --corner
tt,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high --samples 10 -j 3`` (build/runs/drift/corners),
and then ``python3 benches/drift.py build/runs/drift/corners build/runs/drift/plain 10``, which printed
the table and exited 1 for the missing run of sample 7.
