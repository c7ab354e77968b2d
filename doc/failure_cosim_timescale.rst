Self-test controller frozen in d_cosim
======================================

The first co-simulation of the self-test controller loaded rtl/selftest.sv alone into d_cosim with Icarus.
SHORT never rose, although CLK, rstn and TEST reached the controller, and ngspice printed no error.
The module has no timescale, so Icarus ran it with its default unit of 1 s, and ngspice's shim advances Icarus only by whole units of that size.
Icarus therefore never left time zero, and no clock edge was ever simulated.
The transistor bench now loads benches/selftest_cosim.sv, a top with a timescale of 1 ns / 1 ps that instantiates the controller, and SHORT then rose 2 clocks after the first edge that saw TEST high, as in the Icarus testbench.
