VT-referenced bias core
=======================

A VT-referenced core was tried in place of the constant-gm core, because its current rises at a slow
process and at low temperature, where the OTA needs it. A sense NMOS put its gate-source voltage
across a res_high_po, a source follower fed the resistor from a PMOS diode, and a PMOS mirror copied
that current into the sense device.

The loop never regulated. The PMOS diode (l = 2 um) needs about 1.2 V at ss_cold, so with the follower
above the resistor the sense device's gate could reach only 0.3 V at 1.62 V supply. The sense node
stuck at VDDA, the follower ran as a closed switch, and the current was set by the PMOS diode and the
resistor alone, 0.54 of the tt value at ss_cold, no better than the constant-gm core.

The core kept its constant-gm topology. Its NMOS pair now runs in weak inversion (w = 24 um and
96 um at l = 1 um), so the current follows n Ut ln(4) / R. That moved the spread from 2.45 to 1.9
between ff_hot and ss_cold.
