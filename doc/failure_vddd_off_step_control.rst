Power-down current that moved with the logic's time steps
=========================================================

The first vddd_off testbench ran at ngspice's default tolerances and gave an analog power-down current
at tt of 0.1254 µA with VDDD on and 0.1229 µA with VDDD at 0 V, 2.0 % apart. The same deck with VDDD
held on throughout gave 0.1264 µA in both windows, and the currents into SHORT, BIT, RSTN and the flops'
clock pins stayed below 0.2 nA in every window, so no charge crossed from VDDA into the logic (decks of
the ``signoff sim`` runs, run by hand with signoff's init). At tt most of the power-down current is the
CLK receiver's switching charge. With VDDD on, the powered flops switch at the same edges and move the
time points that the truncation-error control places there.

``trtol=1``, as in the wake testbench, brought the difference to 0.13 % at tt but left 0.74 % at
ss_cold, where one-microsecond windows with VDDD on and off still differed by 0.8 %. With
``reltol=1e-4`` added, the testbench gave 0.03 to 0.28 % over the four corners (``signoff sim`` of
vddd_off), against 2.1 % at ff_hot and 4.0 % at tt with SHORT left to the dead logic, and the pd_current_vddd_change row
holds it to 1 %. A run takes 151 to 170 s of transient analysis against 56 s at the defaults.

The testbench was later shortened to 14 us, with VDDD off from 3.6 to 7.5 us and the two windows at 1.5
to 3.5 us and 5 to 7 us (four clock periods each). ``signoff sim`` of vddd_off at the four corners then
gave changes of 0.004 to 0.087 % and met every row, in 130 s of transient analysis at tt.

PD now falls at 8.5 us, one microsecond after VDDD has returned, and the run stops at 11.5 us, where it
stopped at 14 us. The run is the same as before up to 8.5 us, and the converting modulator after PD falls
is the costly part at these tolerances. By hand at tt, with signoff's netlist and spice initialisation,
RSTN rose at 10.63 us and SHORT at 11.13 us, 0.27 us before the testbench reads it, and every figure
came out as in the 14 us run, in two thirds of its time (build/runs/vd/short against build/runs/vd/full).
