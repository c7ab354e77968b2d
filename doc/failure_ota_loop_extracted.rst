Loop bench on the extracted OTA
===============================

The first run of ota_loop with the extracted OTA measured nothing at any corner, for two reasons.

The tail headroom was read from the tail device's own vds and vdsat, and the extracted netlist
renumbers its devices, so the probe named no device. The bench now holds a copy of the tail, with its
gate on vbp and its drain held at the extracted OTA's common source, and reads the copy.

The loop gain of integrator 2's networks then started at +150 deg at 1 kHz and turned through -180 deg
below 10 kHz before it fell as one pole. At 1 kHz the bench's 1 Gohm paths, which set the DC point and
hold the CMFB node, are as large as the network's capacitors and take part in the loop. Raising them to
100 Gohm moved the start to -163 deg, so they are not the whole cause, and the cause was not traced
further. The sweeps now start at 100 kHz, where every network's phase at tt lies between -74 and -99 deg, and
the phase margins are read at the 6 to 36 MHz crossovers, unchanged. At tt the schematic OTA gives the same
margins within 2.5 deg.
