Logic reset released inside the flops' removal window
=====================================================

RSTN was the inverse of the wake counter's last flop, which is clocked by the same rising CLK edge at
which the logic's flops capture. The logic's constraints assumed that RSTN arrives at least 2 ns after
that edge, and no bench measured it. The reset_release testbench (clock generator schematic, CLK through
50 Ω with 1 ns edges, RSTN into the routed logic's rst_n wire and its sky130_fd_sc_hd__buf_8 input
buffer) showed the rise 0.53 ns (ff_hot) to 1.14 ns (ss_cold) after the rising CLK edge, 1.08 ns at
ss_hot and 0.53 ns at ff, −40 °C, 1.98 V, with 20 to 80 % edges of 0.16 to 0.31 ns (``signoff sim`` runs
of commit fed77ed, which added the testbench). OpenSTA, run by hand on the routed netlist of commit
d6d2fd8 with those arrivals and edges, a 0.6 ns CLK edge and the 5 % derate, gave a worst min slack of
−0.486 ns at ss_100C_1v60 with ss_hot's arrival and −0.063 ns at ff_n40C_1v95 with the arrival at ff,
−40 °C, 1.98 V. Both fell on the removal check of a dfrtp_1's RESET_B (check.done), so flops could leave reset
on different CLK edges at the wake.

The stock flow, given a window of 0.6 to 1.5 ns after the rising edge, closed the slack with a
dlygate4sd3_1 on rst_n (0.261 ns of hold slack at ss_100C_1v60). That was not taken, because the
margin would then rest on a delay cell tracking the clock tree over every corner.

RSTN now comes from one more flop of the counter's design, clocked on the falling CLK edge with hold
as its data, and set by hold, so that RSTN is low whenever rst is high. RSTN rises half a period after
the integrators' release, and the logic still leaves reset at the next rising edge. The constraints
time rst_n from the falling edge, with the window that the testbench gives at its corners and at
ff, −40 °C, 1.98 V. The reset_release rows hold the testbench's figures inside that window at every
corner, and the flow times the routed logic against it.

After the change the testbench gives the rise 0.85 ns (ff_hot) to 1.72 ns (ss_cold) after the falling
CLK edge, 0.88 ns at ff, −40 °C, 1.98 V, with edges of 0.12 to 0.22 ns, and the constraints state 0.8
to 1.8 ns and 0.1 to 0.3 ns. The stock flow on those constraints left the reset's removal slack at
249.1 ns (ss_100C_1v60) and 250.2 ns (ff_n40C_1v95) and its recovery slack at 246.4 and 247.1 ns, with
the logic's worst min slack at 0.583 and 0.122 ns on other paths (``signoff sim`` runs of the
testbench, flow/run.sh, and OpenSTA's report of the paths from rst_n on that route, run by hand, all on
the tree of commit bb8ceec).

The review of the change found two more faults, both mended before the change was built. The ones
density and the model comparison counted decisions from RSTN's rise, which would have started them one
clock late, so they now count from the fall of rst. A PD pulse of 0.25 to 0.6 ns could latch the
counter's hold without setting the new flop, which left the integrators in reset and the logic running,
so hold now sets the new flop.
