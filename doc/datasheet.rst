azuregauge datasheet
====================

azuregauge is a second-order, single-bit, switched-capacitor delta-sigma modulator on SKY130 for a
power-management chip. It converts divided rail and battery voltages in a 1 kHz band at 80 dB SNDR,
clocked at 2 MHz from the bench (oversampling ratio 1000), with a differential full scale of ±0.6 V. It
is powered down between readings, wakes within a few microseconds, draws well under a microampere while
off, and carries a self-test that a production tester starts with one pin. Supply is 1.62 to 1.98 V
and temperature −40 to 85 °C.

Design
------

The loop is the Boser-Wooley structure with two delaying integrators and one comparator
(a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25). Integrator 1 carries its DAC charge on its 1 pF sampling
capacitors and integrates onto 4 pF. Integrator 2 samples integrator 1's output on 0.25 pF, has its
own 0.125 pF DAC capacitors and integrates onto 0.5 pF. Both use the same fully differential folded
cascode OTA with a PMOS input pair and switched-capacitor common-mode feedback, biased from one
constant-gm core in weak inversion. The quantiser is a StrongARM latch followed by an SR latch, whose
DAC select lines can never both be high. A clock generator makes the four non-overlapping phases from
CLK and holds the integrators in reset through power-down and the wake hold.

Every switch with a terminal between about 0.6 and 1.2 V is a bootstrapped NMOS, because at 1.62 V and
−40 °C neither device of a transmission gate conducts there. Integrator 1's bottom plates reach the
references through current limiters mirrored from the OTA's own bias, so that a plate moves no faster
than the OTA can follow and the summing node stays above −0.15 V.

The OTA is drawn (layout/ota.py) as common-centroid fingered arrays with dummy fingers at both ends, so
that every matched gate lies at least 5 µm from its diffusion edge. Length-of-diffusion stress, which
Magic's extraction can't show, therefore acts alike on both halves of every pair. Every bench simulates
the OTA from its extraction.

The self-test controller (rtl/selftest.sv) is synthesisable SystemVerilog on sky130_fd_sc_hd, placed
and routed by the kit's stock OpenROAD flow (flow/).

::

   CLK ──► receiver ──┬──► PD gating ──► non-overlapping phases ──► p1 p1d p2 p2d p1v p1s c1 c2
                      └──► PD synchroniser ──► wake counter ──► rst, RSTN ──► selftest reset
   PD  ──► bias (constant gm, start-up, replica VBCM) ──► both OTAs
   TEST ─► selftest ──► SHORT ──► input switches to VCM;  DONE, PASS

   VINP/VINN ─[bootsw]─► Cs1 ─► integrator 1 ─[bootsw]─► Cs2 ─► integrator 2 ─► StrongARM ─► SR latch ─► BIT
                          ▲                                ▲  Cd2                                   │
   VREFP/VREFN ─ limiter ─┘  DAC ─────────────────────────┴────────────────────────────────────────┘

Ports
-----

=============  =========  ==========================================================================
port           direction  description
=============  =========  ==========================================================================
VDDA, VSSA     supply     analog supply 1.62 to 1.98 V, ground
VDDD           supply     self-test logic supply, equal to VDDA; may be off while PD is high
VINP, VINN     input      differential input, common mode 0.9 V, ±0.6 V differential full scale
VREFP, VREFN   input      references, 1.2 V and 0.6 V; 2 to 6 µA bias the DAC limiters while converting
VCM            input      0.9 V, output common mode of both integrators
CLK            input      2 MHz, 50 % duty
PD             input      power-down, high is off, asynchronous
TEST           input      self-test request, asynchronous, acted on at its rising edge
BIT            output     bitstream, valid from the rise of p1 plus the comparator delay
RSTN           output     low in power-down and through the wake hold; resets the self-test controller,
                          also while VDDD returns
DONE           output     self-test finished; held until the next request or PD
PASS           output     self-test count within 128 ± 12; valid while DONE is high
=============  =========  ==========================================================================

SHORT runs from the controller to the modulator inside the block. It is also the modulator's own input
port, so a test system can drive it directly. While PD is high, a weak NMOS in the clock generator
(0.42 by 4 µm) holds SHORT at VSSA, so that SHORT has a defined level with VDDD off. A powered driver
that holds SHORT high in power-down loses 44 to 68 mV to it (vddd_off testbench, clean-clone CI run of
commit ae4aa34).

Operation
---------

Conversion
~~~~~~~~~~

Each integrator samples on p1 and integrates on p2. The comparator decides at the rise of p1 on
integrator 2's output, and the bit drives both DACs in the following p2. For a DC input Vid the ones
density is (1 + Vid / 0.6 V) / 2, which is 185 of the first 256 bits from reset at +0.45 full scale
(0.7227). BIT is sampled on the rising edge of CLK, which takes the decision of the clock before. A
decimation filter is not part of the block.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While PD is high the bias is off, CLK is gated right after its receiver, the phases are held low, the
OTA inputs are held at VSSA and the outputs at VCM. Only the CLK receiver and the clock pins of the
synchroniser and counter toggle. After PD falls, two synchroniser flops and three more rising CLK edges
keep the integrators in reset (2.0 to 2.5 µs), while the bias settles. Both integrators are then
released together and RSTN rises. The first 256 bits after the release are the ones that the ones
density rows count.

VDDD may be switched off while PD is high, because the logic's leakage would otherwise add to the
power-down current. The routed controller leaks 1.98 µW at ff_100C_1v95, the kit's fast Liberty nearest
above 85 °C and so pessimistic for 85 °C (clean-clone CI run of commit ae4aa34), against 1.2 nW at
ff_n40C_1v95 (clean-clone CI run of commit 48ce7b4). SHORT is the only input of the analog part that comes from the VDDD
domain, and the clock generator's pull-down holds it. CLK and PD come from outside the block, and RSTN
and BIT drive only gates of the logic. VDDD must be back within its range before PD falls. RSTN then
holds the controller in reset while its flops power up, and rises 2.0 to 2.5 µs after PD falls. DONE
and PASS are not driven while VDDD is off, so a result must be read before VDDD is switched off.

The vddd_off testbench runs the whole modulator with SHORT, BIT and RSTN wired to the kit's
sky130_fd_sc_hd__dfrtp_1 and dfstp_1 cells on VDDD, and switches VDDD to 0 V and back while PD is high
and CLK runs, with 10 nA pushed into SHORT while VDDD is off. At the four locked corners (clean-clone
CI run of commit ae4aa34) the analog power-down current with VDDD at 0 V stayed within 0.09 % of its
value with VDDD on (0.310 µA at ff_hot), SHORT stayed below 1 mV, and every flop came up in its reset
state.

Self-test
~~~~~~~~~

The controller is reset while RSTN is low, so PD clears it at once and its release follows the wake
hold. TEST passes two flops that reset to 1 before the edge detector, so that a request close to a CLK
edge is taken one clock later at most, and a TEST held high through reset starts nothing. On a rising
TEST the controller asserts SHORT, which connects both sampling capacitors' input plates to VCM, waits
32 clocks, counts the ones of the next 256 bits and then raises DONE with SHORT falling. PASS is set
when the count lies within 128 ± 12 (116 to 140). A new rising TEST after DONE clears DONE and PASS and
starts again. A request during a test is ignored. One test takes 289 clocks (145 µs at 2 MHz).

Characteristics
---------------

The results table below is written by doc/results.py from the clean-clone CI run of commit 48ce7b4,
a whole `signoff run` of each configuration.
Rows marked *specification* are the locked rows of the specification, *own* rows are the project's
design targets, and stretch rows are printed but gate nothing. Figures from the model are estimates:
ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure
is taken from .noise of the block at its operating point and turned into seeded sequences.

.. include:: results.rst

The drawn OTA (signoff/ota.toml) has no DRC error in KLayout or Magic and matches its schematic in
LVS, in 9505 µm², in the same run.

The model's SNDR with each effect alone shows what limits the conversion. At ss_hot, the corner with
the lowest SNDR (85.7 dB), OTA flicker noise alone leaves 89.8 dB, OTA thermal noise 91.9 dB, kT/C noise
93.4 dB, integrator settling 96.6 dB, the leakage 123.5 dB and the comparator's offset and noise
127.2 dB, against 127.1 dB for the ideal loop at −6 dBFS (model bench, same run).

The whole self-test on transistors (`make selftest-tran`, the controller in Icarus through d_cosim)
raised PASS at tt with 128 ones counted, on commit 48ce7b4.

Curves
------

The curves are drawn by doc/plots.py from the same run (CI run of commit 48ce7b4).

.. figure:: datasheet_spectrum.png

   Model spectrum at −6 dBFS and the corner with the lowest SNDR, 2^17 clocks, Hann window.

.. figure:: datasheet_density.png

   Ones density over 256 clocks from reset against DC input. The line is the model with the
   parameters of the typical corner, the points are the transistor runs.

.. figure:: datasheet_wake.png

   Output common mode of both integrators from PD release at the corner with the slowest wake.

.. figure:: datasheet_margins.png

   Differential and common-mode loop phase margins of both integrators in both phases, extracted OTA.

.. figure:: ota_layout.png

   The drawn OTA (layout/plot.py).

.. figure:: selftest_layout.png

   The routed self-test controller (flow/layout_png.py).

The model
---------

model/modulator.py holds the loop's difference equations in differential volts, and model/bench.py
takes the parameters of every effect from the blocks at the corner, through the same header and netlist
as every other bench, so the OTA enters extracted.

=======================  ===========================================================================
effect                   taken from
=======================  ===========================================================================
leakage                  the OTA's static transfer over ±0.6 V of differential output (DC sweep);
                         the charge balance at the summing node gives each integrator's leak at its
                         own output voltage
settling, integrator 1   the charge transferred in each integrate phase against input and bit at
                         2 MHz (charge_transfer), as a polynomial in the ideal step with its mean
                         removed, because the mean is the static gain error that the leakage carries
settling, integrator 2   the step error at the end of an ordinary integrate phase (integ_step)
kT/C noise               4kT/C of every sampling and DAC capacitor pair at the corner's temperature,
                         both phases
OTA thermal noise        the white floor of the OTA's input-referred density in each integrator's
                         integrate-phase network (.noise), over the closed loop's noise bandwidth
OTA flicker noise        the same density above its white floor, below 1 MHz, as a seeded sequence
                         with that spectrum
comparator               the worst offset of three fixed-seed mismatch runs of the comparator, and
                         its input pair's white noise (.noise at its metastable point) over a
                         bandwidth of one over twice its decision time
=======================  ===========================================================================

The model bench prints the SNDR with all effects and with each effect alone, so that the table shows
what limits the conversion.

The mod_dc bench runs the whole modulator on transistors over 256 clocks from reset at +0.45 full
scale, and then the model over the same clocks. The transistor run has no noise and no mismatch, so
the model there carries only the OTA's static transfer and both integrators' settled step errors. The
first decision is taken on integrator 2's reset level, a tie that the run's numerical detail breaks,
and the model takes that bit from the transistors. Besides the two counts of ones, the bench prints the
first clock at which the bits differ and the rms difference of integrator 2's differential output at
the decisions before it. In the clean-clone CI run of commit ae4aa34 the bits agree over the first 53,
28, 53 and 14 clocks at tt, ss_cold, ss_hot and ff_hot. Integrator 1's output of the transistors drifts
from the model's, driven by the same bits, by 0.017 to 0.042 mV a clock, as a constant difference of 0.07
to 0.17 mV in what integrator 1 integrates would make it. Integrator 2 turns that drift into a
difference that grows about as the square of the clock count, and the sequences part where integrator 2
is near zero at a decision. The source of the drift is not traced; the offset bench gives integrator 1
an offset of about 0.001 mV without mismatch, so it is not an offset at zero input. The ideal loop,
without the OTA's transfer and the step errors, agrees with the transistors over 67 clocks at tt and
ss_hot, longer than the model, and over the same clocks at the other two corners. The bench also counts the decisions whose
bit differs from the sign of integrator 2's output by more than 1 mV, which catches a step control
that lets the StrongARM decide wrongly (note on simulation time).
