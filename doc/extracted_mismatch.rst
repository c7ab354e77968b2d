Mismatch of the extracted OTA
=============================

Every bench that holds the OTA simulates the project's own extraction (``make extract``), in which
Magic merges each finger array into one device with M equal to its finger count. The kit's
sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8 subcircuits draw their threshold shift with a
standard deviation proportional to 1/sqrt(l*w*mult), where w is one finger's width, and M leaves mult
at 1. layout/set_mult.py therefore gives each merged device mult equal to its M after Magic has
written the netlist. Each array then draws once over its whole gate area, as the schematic's device
with nf fingers and the total width does.

.. list-table::
   :header-rows: 1

   * - devices
     - schematic (w, l, nf)
     - extraction (w, l, M = mult)
     - area of the draw
   * - input pair, each side
     - 48, 1, 8
     - 6, 1, 8
     - 48 um2
   * - tail
     - 32, 2, 8
     - 4, 2, 8
     - 64 um2
   * - top sources, each side
     - 16, 2, 4
     - 4, 2, 4
     - 32 um2
   * - PMOS cascodes, each side
     - 14, 0.5, 2
     - 7, 0.5, 2
     - 7 um2
   * - NMOS cascodes, each side
     - 4, 0.5, 2
     - 2, 0.5, 2
     - 2 um2
   * - fixed and common-mode sinks, each
     - 14.4, 8, 4
     - 3.6, 8, 4
     - 115 um2

Widths and lengths are in um. The kit uses mult only in the mismatch term, so the nominal figures are
the same with and without it (signoff sim of ota_alone in signoff/ota.toml and of ota_loop at tt gave
identical values.csv files).

Offset on both netlists
-----------------------

Both runs use the offset bench at tt with 30 samples and seed 1 (``signoff sim
signoff/azuregauge.toml offset --corner tt --samples 30 --seed 1 -j 2``), the second with
``--schematic``. The statistic is the sign-off's 3 sigma about the mean.

.. list-table::
   :header-rows: 1

   * - run
     - OTA
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - build/runs/layout/offset_ext
     - extraction with mult
     - -0.06 mV
     - 1.70 mV
     - -5.15 mV
     - +5.04 mV
   * - build/runs/layout/offset_sch
     - schematic
     - -0.30 mV
     - 1.65 mV
     - -5.24 mV
     - +4.64 mV

The two sigmas differ by 3 %, well inside the sampling error of about 13 % on each. The two runs
draw different values for the same seed, because the netlists list their devices (and the
schematic's dummies) in different orders, so only the statistics can be compared.

Differences between the netlists
--------------------------------

The means differ by 0.24 mV, which is not sampling error. The schematic carries the sa and sb that
layout/ota.py computes for each device from its drawn fingers, and the two sides of each array get
slightly different values (8.07 um against 9.33 um for the input pair). Magic extracts no sa or sb.
With mismatch off (hand runs of the sample 1 decks of both runs with MC_MM_SWITCH = 0) the offset is
-0.240 mV on the schematic, -0.001 mV on the extraction, and -0.0005 mV on the schematic with sa and
sb removed from the OTA. The schematic's mean therefore holds the drawn layout's stress asymmetry,
which the extraction loses. The extraction's parasitic capacitances add no measurable offset.

One difference in the draws remains. The kit's NMOS subcircuit multiplies its whole threshold shift,
mismatch included, by a width factor (0.035*7/w + 0.965)*(0.001*56/(w*l) + 0.999) in which w is the
finger width on the extraction and the total width on the schematic. The extraction's sinks therefore
draw 5.4 % wider than the schematic's and its NMOS cascodes 8.9 % wider. The PMOS subcircuit adds its
mismatch term outside that factor, so the input pair, tail and top sources draw the same. The effect on
the offset's sigma is at most about 5 % and can't be resolved with 30 samples.

Length of the offset bench
--------------------------

The bench releases the integrators at 2.625 us and reads integrator 1 in p1 every clock from 3.325 us.
Its offset is the drift over one pattern of four clocks (to 5.325 us), and the simulation stops at
5.4 us. The drift is a straight line. On the earlier 12-clock bench, which ran to 9.4 us, the first,
second and third four-clock pieces of each of its four samples in offset_long4 gave the same offset
within 0.025 mV. The print step, step ceiling, method and tolerances are unchanged.

.. list-table::
   :header-rows: 1

   * - sample (seed)
     - 12 clocks, to 9.4 us
     - 4 clocks, to 5.4 us
   * - 1 (10001)
     - -0.489 mV, 51.9 s
     - -0.502 mV, 30.1 s
   * - 2 (10002)
     - +2.461 mV, 53.5 s
     - +2.460 mV, 30.3 s
   * - 3 (10003)
     - -1.882 mV, 57.8 s
     - -1.881 mV, 30.6 s
   * - 4 (10004)
     - -3.612 mV, 59.0 s
     - -3.613 mV, 31.4 s

Both columns are ``signoff sim`` runs of the extraction with mult at tt, 4 samples with seed 1 and
two runs at a time (build/runs/layout/offset_long4 and offset_short4), and the times are ngspice's
transient analysis time on one thread. The largest difference, 0.013 mV, is under 1 % of sigma.
Magic listed the OTA's capacitors in another order between the two extractions, and differences of
this size are the simulation's own noise, since a hand run of the four-clock bench on the first
extraction's netlist gave -0.479 mV for sample 1. The 30-sample runs above took 26 to 36 s a sample.
