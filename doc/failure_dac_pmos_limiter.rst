PMOS current limiter of the DAC
===============================

The PMOS limiter from VREFP (1.2 V) to a bottom plate is biased by a diode-connected PMOS whose source
sits on VREFP and which is drained by a mirror of vbn. Three versions failed before the one in the
netlist.

- With the well on VDDA and l = 0.5 um, body effect and the long-channel threshold needed more than
  1.2 V of source-gate voltage at ss_cold. The diode's gate was pinned at 0.02 V and the plate rose at
  a fraction of a microampere. The limiter and its diode now sit in their own well on VREFP.
- At l = 0.15 um the limiter delivered about 40 % of the diode ratio, because its drain-source
  voltage (0.6 V falling to 0) is far below the diode's (0.9 V), and drain-induced barrier lowering
  shifts a weakly inverted device's current exponentially. A single w = 6 um device against w = 2 um
  diodes also fell into another width bin of the models. The units are now all alike
  (w = 8 um, l = 0.35 um).
- With the PMOS switch and limiter in one device, its gate was switched from VDDA to the bias at the
  start of the phase. The gate swing coupled -50 mV onto the plate and both summing nodes. The
  limiter's gate now stays on the bias, and a separate PMOS switch between the limiter's source and
  VREFP selects it.
