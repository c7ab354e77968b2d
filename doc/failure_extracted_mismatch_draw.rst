Mismatch draw of the merged OTA arrays
======================================

Magic writes each merged finger array of the OTA as one device with M equal to its finger count. The
kit's sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8 subcircuits scale their threshold draw by
1/sqrt(l*w*mult), with w the width of one finger here, and ngspice's M multiplies the instance without
setting mult. Every array of the extracted OTA therefore drew one threshold sized for a single finger,
sqrt(n) times too wide, which is 2.8 times for the eight fingers of each input device. In the results
of the CI run of 48ce7b4 the offset row on the extracted OTA read -9.98 / +8.87 mV, about twice the
4.9 mV 3 sigma that the schematic gave.

The extraction now ends with layout/set_mult.py, which gives each merged device mult equal to its M and
marks the netlist as generated. The kit's subcircuits use mult only in the mismatch term, so the
nominal figures do not move. signoff sim of ota_alone (signoff/ota.toml) and of ota_loop at tt printed
the same values with and without mult, to the last digit of values.csv, and signoff extract still
matches the netlist to the schematic. With mult the offset row reads -5.15 / +5.04 mV on the
extraction and -5.24 / +4.64 mV on the schematic, 30 samples each at tt (Mismatch of the extracted
OTA, section Offset on both netlists).
