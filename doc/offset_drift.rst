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
     - -0.38811
     - -21.4
     - -10.0
     - 4.7
     - 15.1
     - 0.23
     - 0.17
     - 31.61
     - 28.92
   * - 2
     - -2.09158
     - 55.2
     - 48.2
     - -5.4
     - -23.4
     - -0.77
     - -0.25
     - -19.39
     - -50.06
   * - 3
     - -0.38918
     - 71.9
     - 48.9
     - -21.4
     - -50.4
     - -0.90
     - -0.62
     - -63.79
     - -80.65
   * - 4
     - -3.05213
     - 40.9
     - 44.3
     - -0.2
     - -7.9
     - -0.64
     - -0.07
     - 9.22
     - -21.39
   * - 5
     - 0.89544
     - -46.8
     - -58.2
     - 7.8
     - 3.8
     - 0.78
     - 0.10
     - -31.74
     - -11.06
   * - 6
     - 1.67642
     - -35.6
     - -35.9
     - 21.0
     - 23.7
     - 0.53
     - 0.39
     - -0.86
     - 7.53
   * - 7
     - 0.69044
     - 68.4
     - 47.0
     - 0.2
     - -24.0
     - -0.86
     - -0.21
     - -59.56
     - -67.48
   * - 8
     - 0.65016
     - 27.7
     - 21.8
     - -15.1
     - -15.5
     - -0.37
     - -0.26
     - -16.38
     - -1.19
   * - 9
     - -1.49064
     - 50.1
     - 44.2
     - -20.3
     - -32.0
     - -0.70
     - -0.45
     - -16.28
     - -32.61
   * - 10
     - 3.07311
     - -40.0
     - -36.0
     - 5.2
     - 16.3
     - 0.57
     - 0.18
     - 11.31
     - 30.92

The largest residual is 0.0719 mV (sample 3 at -40 C and 1.62 V), which is 1005 codes of the ADC
(full scale +-0.6 V is +-2^23 codes, 13,981 codes a millivolt). The drift is larger toward the cold
end: the worst temperature coefficient is 0.90 uV/C toward -40 C against 0.62 uV/C toward 85 C, and the
worst supply coefficients are 63.8 uV/V at -40 C and 80.7 uV/V at 85 C.

The offset bench runs with trtol 1. At the default of 7 an earlier run of this target gave no value for
sample 7 at 85 C and 1.62 V, where integrator 1 moved by half a DAC step on two clocks (note on the
offset bench's step control); with trtol 1 every run gives a value.

The figures repeat to within a few microvolts only. An earlier run of the same samples differed by up
to 4.2 uV at tt where the two extractions listed the OTA's capacitors in another order, so supply
coefficients below about 12 uV/V are not resolved.

When to calibrate again
-----------------------

The residual after a calibration grows by at most 0.90 uV/C with temperature and 81 uV/V with supply
(the worst of the ten samples). To keep the residual within the converter's in-band noise target of
12 uV rms, calibrate again when 0.90 uV/C times the temperature change plus 81 uV/V times the supply
change exceeds 12 uV. Alone, that is a temperature change of more than 13 C or a supply change of more
than 148 mV, and 6 C with 75 mV where both move.

Run
---

The table comes from one run of ``make offset-drift`` on the circuits and benches of commit 1ba713c (the
class-AB top drive), in the run
folder build/runs/drift/. It calls ``signoff sim signoff/azuregauge.toml offset --corner tt --samples
10 -j 3`` (build/runs/drift/plain), then ``signoff sim signoff/drift/drift.toml offset --corner
tt,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high --samples 10 -j 3`` (build/runs/drift/corners),
and then ``python3 benches/drift.py build/runs/drift/corners build/runs/drift/plain 10``, which printed
the table, found every reference equal to the plain run's, and exited 0.
