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
     - -2.36386
     - 61.5
     - 43.9
     - 4.1
     - -22.1
     - -0.79
     - -0.16
     - -48.92
     - -72.78
   * - 2
     - -0.04485
     - -63.8
     - -35.9
     - -12.2
     - 23.7
     - 0.74
     - 0.10
     - 77.34
     - 99.89
   * - 3
     - 0.19951
     - -8.5
     - -31.9
     - 4.2
     - -10.4
     - 0.30
     - -0.05
     - -64.87
     - -40.48
   * - 4
     - 0.59679
     - -60.9
     - -29.8
     - -0.7
     - 24.8
     - 0.68
     - 0.21
     - 86.44
     - 70.76
   * - 5
     - -0.80712
     - -47.9
     - -57.0
     - -1.1
     - -3.6
     - 0.78
     - -0.04
     - -25.45
     - -7.01
   * - 6
     - -0.55130
     - 1.2
     - -7.7
     - 27.8
     - 17.6
     - 0.05
     - 0.39
     - -24.75
     - -28.54
   * - 7
     - -1.12827
     - -27.3
     - -20.7
     - 5.1
     - 12.3
     - 0.36
     - 0.15
     - 18.36
     - 19.97
   * - 8
     - 0.09997
     - -86.2
     - -50.8
     - -4.3
     - 31.1
     - 1.02
     - 0.23
     - 98.09
     - 98.34
   * - 9
     - -1.12292
     - -54.7
     - -41.8
     - 7.0
     - 23.3
     - 0.72
     - 0.26
     - 35.94
     - 45.36
   * - 10
     - 0.76110
     - -8.8
     - -13.9
     - 11.7
     - 11.4
     - 0.17
     - 0.20
     - -14.01
     - -0.83

The largest residual is -0.0862 mV (sample 8 at -40 C and 1.62 V), which is -1205 codes of the ADC
(full scale +-0.6 V is +-2^23 codes, 13,981 codes a millivolt). The drift is larger toward the cold
end: the worst temperature coefficient is 1.02 uV/C toward -40 C against 0.39 uV/C toward 85 C, and the
worst supply coefficients are 98.1 uV/V at -40 C and 99.9 uV/V at 85 C.

The offset bench runs with trtol 1. At the default of 7 an earlier run of this target gave no value for
sample 7 at 85 C and 1.62 V, where integrator 1 moved by half a DAC step on two clocks (note on the
offset bench's step control); with trtol 1 every run gives a value.

The figures repeat to within a few microvolts only. An earlier run of the same samples differed by up
to 4.2 uV at tt where the two extractions listed the OTA's capacitors in another order, so supply
coefficients below about 12 uV/V are not resolved.

When to calibrate again
-----------------------

The residual after a calibration grows by at most 1.02 uV/C with temperature and 100 uV/V with supply
(the worst of the ten samples). To keep the residual within the converter's in-band noise target of
12 uV rms, calibrate again when 1.02 uV/C times the temperature change plus 100 uV/V times the supply
change exceeds 12 uV. Alone, that is a temperature change of more than 11 C or a supply change of more
than 120 mV, and 5 C with 60 mV where both move.

Run
---

The table comes from one run of ``make offset-drift`` on the sources of commit 449ce92, in the run
folder build/runs/drift/. It calls ``signoff sim signoff/azuregauge.toml offset --corner tt --samples
10 -j 3`` (build/runs/drift/plain), then ``signoff sim signoff/drift/drift.toml offset --corner
tt,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high --samples 10 -j 3`` (build/runs/drift/corners),
and then ``python3 benches/drift.py build/runs/drift/corners build/runs/drift/plain 10``, which printed
the table, found every reference equal to the plain run's, and exited 0.
