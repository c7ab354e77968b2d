SHORT left to the dead logic with VDDD off
==========================================

SHORT had one driver, the controller's flop on VDDD. With VDDD switched off in power-down, that flop
holds SHORT only through the leakage of its own output devices, and the clock generator's SHORT
inverter and p1v gate see whatever level the port drifts to. The vddd_off testbench was run with the
clock generator's pull-down removed (its deck and cells from the ``signoff sim`` runs, run by hand with
signoff's init). With 10 nA pushed into SHORT while VDDD was at 0 V, SHORT rose to 448 mV at tt and
310 mV at ff_hot, where the dead flop's drain diode to VDDD clamped it and took the 10 nA. The analog
power-down current rose by 4.0 % at tt and 2.1 % at ff_hot as the inverter began to conduct, and a
larger leakage would take SHORT further towards a crowbar.

A 0.42 by 4 µm NMOS in the clock generator, gated by the buffered PD (pdset), now holds SHORT at VSSA
while PD is high. The same testbench gave SHORT below 1 mV and a power-down current within 0.3 % of
the current with VDDD on at all four corners. The device is off while PD is low, so it costs nothing
while the modulator runs, and a powered dfrtp_1 that drives SHORT high against it in power-down loses
44 to 68 mV. The rows pd_current_vddd_change, short_held_vddd_off and logic_backfeed_vddd_off each fail
without it.
