Mirror devices against the extracted OTA
========================================

The bias mirrors and the VBCM replica were first given the sa and sb of the drawn OTA devices that
they copy. Every bench now simulates the extracted OTA, and Magic extracts no sa or sb, so the OTA's
devices ran with the models' reference stress while their mirrors did not. The integ_step bench
moved integrator 1's summing-node minimum from -0.10 V to -0.04 V and settle_int1 at ss_cold from
186 ns to 177 ns between the schematic and the extracted OTA, because the OTA's currents no longer
matched the mirrors.

The mirror devices now carry no sa or sb, like the extracted OTA. The schematic OTA keeps them, as
drawn, for the layout record. With the extracted OTA the figures returned to within 2 ns and 12 mV of
the schematic runs.

A replica at a quarter of an OTA side, with single fingers of other widths for the cascodes, also
raised the static control error of the common-mode loop from about 1 mV to 4 mV. The replica is back
at half an OTA side with the OTA's finger widths.
