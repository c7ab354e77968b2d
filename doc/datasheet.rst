azuregauge datasheet
====================

azuregauge is an ADC on SKY130 for a power-management chip: a second-order, single-bit,
switched-capacitor delta-sigma modulator with a sinc3 decimator and an offset calibration. It converts
divided rail and battery voltages in a 1 kHz band at 80 dB SNDR, clocked at 2 MHz from the bench
(oversampling ratio 1000), with a differential full scale of ±0.6 V, and gives the bitstream and signed
24-bit words (±2^23 codes for ±0.6 V) at 7.8, 3.9 or 1.95 kS/s. It is powered down between readings,
wakes within a few microseconds, draws well under a microampere while off with its logic supply
switched off, and carries a self-test that a production tester starts with one pin. Supply is 1.62 to
1.98 V and temperature −40 to 85 °C.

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
−40 °C neither device of a transmission gate conducts there. The top drive's refresh switches are plain NMOS, because the line that they pass sits at 0.31 to 0.55 V at ss_cold, ss_hot and tt and reaches 0.77 V only at ff_hot, with 1.98 V on the gate. Integrator 1's bottom plates reach the
references through current limiters mirrored from the OTA's own bias, so that a plate moves no faster
than the OTA can follow and the summing node stays above −0.15 V. The OTA's top sources are driven
class AB in the integrate phase: each top gate is coupled through 0.6 pF to the opposite-going OTA
input and refreshed in the hold phase from the top drive's own copy of vbp, so the OTA delivers more
than its quiescent current while it slews (the note on the class-AB drive of the OTA's top sources).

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
VDDD           supply     logic supply, equal to VDDA; may be off while PD is high
VINP, VINN     input      differential input, common mode 0.9 V, ±0.6 V differential full scale
VREFP, VREFN   input      references, 1.2 V and 0.6 V; 2 to 6 µA bias the DAC limiters while converting
VCM            input      0.9 V, output common mode of both integrators
CLK            input      2 MHz, 50 % duty
PD             input      power-down, high is off, asynchronous
TEST           input      self-test request, asynchronous, acted on at its rising edge, which must
                          come after RSTN is high
CAL            input      offset calibration request, as TEST
DEC[1:0]       input      decimation ratio: 00 for 256, 01 for 512, 10 or 11 for 1024
OFFSET_IN      input      24-bit signed host write of the offset register, taken at a rising CLK edge
                          while OFFSET_WR is high
OFFSET_WR      input      write strobe of the offset register
BIT            output     bitstream, valid from the rise of p1 plus the comparator delay
RSTN           output     low in power-down and through the wake hold; rises after the falling CLK
                          edge that follows the integrators' release; resets the logic, also while
                          VDDD returns
DONE           output     self-test finished; held until the next request or PD
PASS           output     self-test count within 128 ± 12; valid while DONE is high
CAL_DONE       output     calibration finished, offset register loaded; falls when one is accepted
DOUT[23:0]     output     signed word, offset removed, ±2^23 for ±0.6 V, saturating at 2^23 − 1 and
                          −2^23; changes only with DRDY
DRDY           output     one CLK period high in the clock in which DOUT holds a new word
OFFSET_OUT     output     24-bit offset register, cleared by reset
=============  =========  ==========================================================================

SHORT runs from the controller to the modulator inside the block. It is also the modulator's own input
port, so a test system can drive it directly. While PD is high, a weak NMOS in the clock generator
(0.42 by 4 µm) holds SHORT at VSSA, so that SHORT has a defined level with VDDD off. A powered driver
that holds SHORT high in power-down loses 44 to 68 mV to it (vddd_off testbench, clean-clone CI run of
commit bb8ceec).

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
synchroniser, the counter and RSTN's flop toggle. After PD falls, two synchroniser flops and three more
rising CLK edges keep the integrators in reset (2.0 to 2.5 µs), while the bias settles. Both
integrators are then released together at a rising CLK edge, and RSTN rises after the falling edge half
a period later. The logic captures on rising edges, so it leaves reset at the next rising edge with
half a period of margin on either side of its release. The first 256 bits after the integrators'
release are the ones that the ones density rows count.

The logic's constraints time rst_n from the falling edge of CLK, with an arrival of 0.8 to 1.8 ns and a
20 to 80 % rise of 0.1 to 0.3 ns, and CLK's own edge at 0.6 ns. The reset_release testbench holds RSTN
inside that window (clock generator schematic, CLK through 50 Ω with 1 ns edges, RSTN into the routed
logic's rst_n wire and its buf_8 input buffer). The routed logic then has 249.1 ns of removal slack and
246.4 ns of recovery slack on its reset at ss_100C_1v60, and 250.2 and 247.1 ns at ff_n40C_1v95, with
the 5 % derate.

=================================  ======  =======  ======  ======  ===================
RSTN                               tt      ss_cold  ss_hot  ff_hot  ff, −40 °C, 1.98 V
=================================  ======  =======  ======  ======  ===================
after the falling CLK edge, ns     1.14    1.72     1.53    0.85    0.88
20 to 80 % rise, ns                0.15    0.22     0.20    0.13    0.12
=================================  ======  =======  ======  ======  ===================

The four locked corners come from the clean-clone CI run of commit bb8ceec, and ff, −40 °C, 1.98 V from
a ``signoff sim`` run of the crossings configuration on that commit. The slacks come from OpenSTA's
report of the paths from rst_n on the route of that CI run, run by hand.

VDDD may be switched off while PD is high, because the logic's leakage would otherwise add to the
power-down current. The routed logic (self-test, decimator and calibration, 341 flip-flops) leaks
36.5 µW at ff_100C_1v95, the kit's fast Liberty nearest above 85 °C and so pessimistic for 85 °C
(clean-clone CI run of commit bb8ceec), against the analog's 0.33 µA (0.65 µW at 1.98 V) at ff_hot. SHORT
is the only input of the analog part that comes from the VDDD domain, and the clock generator's pull-down holds it. CLK and PD come from outside the block, and RSTN
and BIT drive only gates of the logic. VDDD must be back within its range before PD falls. RSTN then
holds the logic in reset while its flops power up, and rises 2.25 to 2.75 µs after PD falls. DONE, PASS,
CAL_DONE, DOUT, DRDY and OFFSET_OUT are not driven while VDDD is off, so a result must be read, and the
offset register saved, before VDDD is switched off.

The vddd_off testbench runs the whole modulator with SHORT, BIT and RSTN wired to the kit's cells on
VDDD (SHORT from an or2_1 of two dfrtp_1 flops, as in the logic's top), and switches VDDD to 0 V and back while PD is high
and CLK runs, with 10 nA pushed into SHORT while VDDD is off. At the four locked corners (clean-clone
CI run of commit bb8ceec) the analog power-down current with VDDD at 0 V stayed within 0.15 % of its
value with VDDD on (0.330 µA at ff_hot), SHORT stayed below 2 mV, and every flop came up in its reset
state.

Self-test
~~~~~~~~~

The logic is reset while RSTN is low, so PD clears it at once and its release follows the wake hold.
TEST and CAL each pass two flops that reset to 1 before their edge detectors, so that a request close to
a CLK edge is taken one clock later at most, and a request held high through reset starts nothing. One
arbiter starts one sequence at a time: TEST goes before CAL when both rise at the same edge, and a
request that arrives while SHORT is high is dropped and raises neither DONE nor CAL_DONE. On an
accepted TEST the controller asserts SHORT, which connects both sampling capacitors' input plates to VCM, waits
32 clocks, counts the ones of the next 256 bits and then raises DONE with SHORT falling. PASS is set
when the count lies within 128 ± 12 (116 to 140). A new rising TEST after DONE clears DONE and PASS and
starts again. One test takes 289 clocks (145 µs at 2 MHz).

Decimator
~~~~~~~~~

The decimator is a sinc3 filter: three integrators at the clock on the bit (0 or 1) and three
differentiators at the word rate, on 31-bit unsigned modular arithmetic, which holds the filter's
output range of 0 to R³ exactly at every R. Mid-scale (R³/2) is subtracted after the last
differentiator, and the word is scaled to ±2^23 for ±0.6 V at every R, rounded half up at R = 512 and
1024. The offset register is subtracted on 26 bits and the result saturates to 2^23 − 1 and −2^23, so
a bitstream of all ones reads 2^23 − 1 and one of all zeros −2^23.

======  ======  ===========  =======  ====================  ===========  =========================
DEC     R       word rate    −3 dB    droop at 1 kHz        first null   use
======  ======  ===========  =======  ====================  ===========  =========================
00      256     7812.5 S/s   2043 Hz  −0.71 dB              7812.5 Hz    the 1 kHz band
01      512     3906.25 S/s  1021 Hz  −2.87 dB              3906.25 Hz   readings to a few 100 Hz
10, 11  1024    1953.1 S/s   511 Hz   beyond Nyquist        1953.1 Hz    DC readings
======  ======  ===========  =======  ====================  ===========  =========================

At R = 1024 the Nyquist frequency (977 Hz) lies below the 1 kHz band, so that ratio serves DC readings,
where its lower noise counts. A word is formed every R clocks from reset. DOUT and DRDY change at the
same rising CLK edge, and DRDY stays high for that one clock. DRDY is held back, and DOUT keeps its last
word, for the first three words after reset, after a change of DEC, after either edge of SHORT, and for
every word while SHORT is high. The DEC register resets to 00, so a DEC other than 00 restarts the count
at the first clock after reset. The fourth word after SHORT falls holds no bit taken while SHORT was
high.

Offset calibration
~~~~~~~~~~~~~~~~~~

On an accepted CAL the calibration asserts SHORT, which puts VCM on both input plates, lets three words
pass so that the modulator and the filter settle on the shorted input, adds the next 8 words as they
leave the filter before the offset is subtracted, and stores (sum + 4) / 8, rounded toward minus
infinity, in the offset register. It then releases SHORT and raises CAL_DONE, which had fallen when
the calibration was accepted. A change of DEC during a calibration restarts its count of words, and PD
aborts it.

======  =============================  ==================
R       CAL to CAL_DONE                at 2 MHz, at most
======  =============================  ==================
256     10R + 4 to 11R + 3 clocks      1.41 ms
512     10R + 4 to 11R + 3 clocks      2.82 ms
1024    10R + 4 to 11R + 3 clocks      5.63 ms
======  =============================  ==================

The 8-word mean at R = 256 carries several codes of noise, so a calibration at R = 1024 leaves the best
zero. In the logic bench, with a bitstream that stands for a 1.5 mV offset, the 11 words after a
calibration at R = 1024 averaged −0.55 codes.

The offset register is the host's as well as the calibration's. It reads on OFFSET_OUT and is written
through OFFSET_IN at a rising CLK edge while OFFSET_WR is high, and a calibration that ends in the same
clock wins. Reset clears it. A host can use it in three ways:

- keep the register while VDDD is switched off in power-down, and write it back after the wake instead
  of calibrating again;
- calibrate once and write the value back after each reset;
- make a system calibration: apply zero at its own input pins, write zero to the register, read the
  mean of some words, and write that mean, which then removes the offset of the whole input path.

What a calibration leaves is the offset's drift with temperature and supply. ``make offset-drift``
runs the offset bench for ten mismatch samples at 27 C and 1.8 V and at -40 C and 85 C, each at 1.62 V
and 1.98 V (tt process, nominal passives). The largest residual after a calibration at 27 C and 1.8 V
was +72 uV (+1005 codes), and the worst coefficients 0.90 uV/C toward -40 C, 0.62 uV/C toward 85 C and
81 uV/V of supply (the offset drift document, run on the circuits of commit 1ba713c). To keep the
residual within the 12 uV in-band noise target, calibrate again after a temperature change of more
than 13 C or a supply change of more than 148 mV, or 6 C and 75 mV together.

Characteristics
---------------

The results table below is written by doc/results.py from the clean-clone CI run of commit bb8ceec,
a whole `signoff run` of each configuration.
Rows marked *specification* are the locked rows of the specification, *own* rows are the project's
design targets, and stretch rows are printed but gate nothing. Figures from the model are estimates:
ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure
is taken from .noise of the block at its operating point and turned into seeded sequences.

.. include:: results.rst

The drawn OTA (signoff/ota.toml) has no DRC error in KLayout or Magic and matches its schematic in
LVS, in 9822 µm², in the same run.

The model's SNDR with each effect alone shows what limits the conversion (model bench, same run, −6
dBFS). OTA flicker noise limits it at every corner, and the kT/C noise includes the charge that the top
drive's refresh leaves on the top gates. The lowest SNDR is 85.7 dB at ss_hot, against the 88 dB
stretch row.

.. list-table::
   :header-rows: 1

   * - SNDR, dB
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - every effect
     - 86.9
     - 88.4
     - 85.7
     - 86.4
   * - OTA flicker noise alone
     - 91.3
     - 92.2
     - 90.8
     - 90.8
   * - kT/C noise alone
     - 93.0
     - 94.3
     - 92.3
     - 92.2
   * - OTA thermal noise alone
     - 93.6
     - 94.8
     - 92.7
     - 92.7
   * - integrator settling alone
     - 100.4
     - 99.7
     - 95.7
     - 101.3
   * - comparator offset and noise alone
     - 126.0
     - 126.6
     - 127.2
     - 126.4
   * - leakage alone
     - 132.0
     - 129.3
     - 125.4
     - 126.5
   * - ideal loop
     - 127.1
     - 127.1
     - 127.1
     - 127.1
   * - top gates' sampled charge, uV rms a clock at the input, integrator 1 / 2
     - 65 / 136
     - 52 / 108
     - 68 / 139
     - 76 / 160

The ADC's words come from the same model through model/decimator.py, which the logic bench shows to be
the RTL's filter word for word. At R = 256 the words keep the bitstream's SNDR within 0.6 dB (86.3 dB
at ss_hot). The DC transfer at R = 1024, each of 41 inputs from −0.9 to +0.9 full scale the mean of 4
words, has a gain error of −0.018 to −0.028 % against 2^23 codes for 0.6 V and an INL after an end-point
fit of 245 to 339 codes (0.004 % of full scale), which includes the 4-word means' own noise. At zero
input 64 words scatter by 133 to 169 codes rms at R = 256, 115 to 140 at 512 and 101 to 121 at 1024.
The model's offset before calibration is −260 to −357 codes; it has no SHORT path, so the offset after
a calibration comes from the transistor runs of ``make offset-drift``.

The whole self-test on transistors (`make selftest-tran`, the controller and the arbiter in Icarus
through d_cosim) raised PASS at tt with 128 ones counted, on commit 2d85644.

Curves
------

The curves are drawn by doc/plots.py from the same run (clean-clone CI run of commit bb8ceec).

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

.. figure:: adc_layout.png

   The routed logic: self-test, calibration and decimator, 28,283 µm² at 34 % utilisation
   (flow/layout_png.py on the GDS of the flow bench in the README's CI run, the clean-clone CI run of
   commit bb8ceec).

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
                         both phases, and the kT/C that the top drive's refresh leaves on each top
                         gate, referred to the OTA input by model_ota (a unit current into the
                         floating gate against a unit input)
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
the decisions before it. In the clean-clone CI run of commit 64f81eb the bits agree over the first 53,
28, 53 and 14 clocks at tt, ss_cold, ss_hot and ff_hot. Integrator 1's output of the transistors drifts
from the model's, driven by the same bits, by 0.018 to 0.040 mV a clock, as a constant difference of 0.07
to 0.16 mV in what integrator 1 integrates would make it. Integrator 2 turns that drift into a
difference that grows about as the square of the clock count, and the sequences part where integrator 2
is near zero at a decision. The source of the drift is not traced; the offset bench gives integrator 1
an offset of about 0.001 mV without mismatch, so it is not an offset at zero input. The ideal loop,
without the OTA's transfer and the step errors, agrees with the transistors over 67 clocks at tt and
ss_hot, longer than the model, and over the same clocks at the other two corners. The bench also counts the decisions whose
bit differs from the sign of integrator 2's output by more than 1 mV, which catches a step control
that lets the StrongARM decide wrongly (note on simulation time).
