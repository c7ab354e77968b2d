azuregauge
==========

azuregauge is an ADC on SKY130 for a power-management chip: a second-order, single-bit,
switched-capacitor delta-sigma modulator, a sinc3 decimator and an offset calibration. It converts
divided rail and battery voltages in a 1 kHz band, clocked at 2 MHz (oversampling ratio 1000), with a
differential full scale of ±0.6 V, and gives both the bitstream (BIT) and signed 24-bit words (DOUT,
strobed by DRDY) at 7.8, 3.9 or 1.95 kS/s. Full scale is ±2^23 codes at every rate. It is powered down
between readings and wakes within a few microseconds, and the logic's supply may be switched off while
it sleeps. Supply is 1.62 to 1.98 V and temperature −40 to 85 °C.

```
 analog (VDDA)                 │ logic (VDDD, rtl/adc.sv)
                               │
 VINP/VINN ──► modulator ── BIT ──┬──► sinc3 decimator (DEC: R) ──► − offset register ──► DOUT[23:0], DRDY
                   ▲              │            │ words                     ▲ ▲
                   │              └──► BIT     └──► calibration ───────────┘ └── OFFSET_IN, OFFSET_WR
                   │                                  ▲       └──► CAL_DONE      (and OFFSET_OUT)
                   └──── SHORT ◄── arbiter ───────────┘
                                      ▲  └──► self-test ──► DONE, PASS
                                 TEST, CAL
```

Every analog block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, sized in Python from gm/ID and delay tables that ngspice sweeps make. The OTA of both
integrators is drawn by a gdstk script, and every bench simulates its extraction.

```
 CLK ──► receiver ──┬──► PD gating ──► non-overlapping phases ──► p1 p1d p2 p2d p1v p1s c1 c2
                    └──► PD synchroniser ──► wake counter ──► rst, RSTN
 PD  ──► bias (constant gm, start-up, replica VBCM) ──► vbp vbpc vbnc vbn vbcm ──► both OTAs

 VINP/VINN ─[bootsw]─► Cs1 ─► integrator 1 ─[bootsw]─► Cs2 ─► integrator 2 ─► StrongARM ─► SR latch ─► BIT
                        ▲  (ota + top drive + cmfb)     ▲  Cd2  (ota + top drive + cmfb)          │
 VREFP/VREFN ─ switch ─ limiter ─┘  DAC ───────────────────┴────────────────────────────────────────┘
```

The datasheet (doc/datasheet.rst) describes the design, its ports and operation, and holds the results
table of every row at every corner with the curves drawn from the same run.

Results
-------

All figures below come from one run of `.ci/run` on a clean clone of commit bb8ceec with an empty HOME
(`signoff run` on signoff/azuregauge.toml and signoff/ota.toml), at the four locked corners: tt (1.8 V,
27 °C), ss_cold (1.62 V, −40 °C), ss_hot (1.62 V, 85 °C) and ff_hot (1.98 V, 85 °C). The OTA is
simulated from its extracted layout (Magic, capacitance only, no sa or sb), and every other block from
its schematic with junction areas and estimated wire loads. The worst corner is given. The model's
noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient.

| figure | worst value | corner | limit | met | source |
|---|---|---|---|---|---|
| SNDR of the words at R = 256, −6 dBFS, lowest bin to 1 kHz | 86.3 dB (87.0 at tt) | ss_hot | ≥ 80 dB (own) | yes | model and decimator |
| DC transfer at R = 1024 over ±0.9 FS, 41 inputs: gain error; INL after an end-point fit | −0.028 %; 339 codes | ss_hot | ±0.1 %; ≤ 839 codes (own) | yes | model and decimator |
| rms noise at zero input, 64 words, R = 256 / 512 / 1024 | 169 / 140 / 121 codes | ff_hot, ss_hot | ≤ 296 codes (own) | yes | model and decimator |
| offset before calibration (model); residual after a calibration at 27 °C, 1.8 V over −40 to 85 °C and 1.62 to 1.98 V, 10 samples | −357 codes; +72 µV (+1005 codes) | ss_hot; −40 °C, 1.62 V | reported; recorded | | model; make offset-drift on transistors |
| ones density, +0.45 FS, 256 clocks from reset | 0.72266 (185 bits); 0.72656 (186 bits) at ff_hot | tt, ss_cold, ss_hot | 0.705 to 0.745 | yes | extracted OTA, rest schematic |
| ones density, −0.45 FS, 256 clocks from reset | 0.27734 (71 bits) | tt | 0.255 to 0.295 | yes | extracted OTA, rest schematic |
| OTA phase margin, integrator 1 / 2, worse phase | 83.8 / 84.5 deg | ss_cold | ≥ 55 deg | yes | extracted OTA |
| CM loop phase margin, integrator 1 / 2 | 81.0 / 76.9 deg | ss_cold | ≥ 45 deg | yes | extracted OTA |
| integrator 1 / 2 step to 0.1 % | 147.9 / 91.7 ns | ss_cold | ≤ 200 ns | yes | extracted OTA, rest schematic |
| wake, PD release to both CMs within 10 mV | 1.88 µs | ss_hot | ≤ 5 µs | yes | extracted OTA, rest schematic |
| analog power-down current, clock running | 0.36 µA | ff_hot | ≤ 2 µA | yes | extracted OTA, rest schematic |
| active supply current | 179.8 µA | tt | ≤ 250 µA | yes | extracted OTA, rest schematic |
| bias start-up after ramp / after PD, current ratio | 1.000 / 1.000 | all | 0.95 to 1.05 | yes | extracted OTA, rest schematic |
| SNDR at −6 dBFS, lowest FFT bin to 1 kHz | 85.7 dB (86.9 at tt) | ss_hot | ≥ 80 dB | yes | model |
| model against transistors, ones density over the same 256 clocks | 0.0039 (one bit; 0 at the other corners) | ff_hot | ≤ 0.015 | yes | model and transistors |
| first clock at which the model's and the transistors' bits differ; rms difference of integrator 2's output before it | 14; 3.4 mV (53; 6.9 mV at tt) | ff_hot | reported | | model and transistors |
| logic (self-test, decimator, calibration): bench failures, unknowns after reset | 0, 0 | | 0 | yes | logic (Icarus), decimator word for word against its model |
| logic: violations, setup / hold slack slow, fast | 0; 9.33 / 0.58 ns, 9.72 / 0.12 ns | | 0, ≥ 0 | yes | routed logic, 5 % derate, 28,283 µm² |
| logic leakage | 36,538 nW | ff_100C_1v95 Liberty | reported | | routed logic |
| SNDR, stretch | 85.7 dB | ss_hot | ≥ 88 dB | no (stretch) | model |
| integrator 1 offset with its switches, mean ± 3σ of 30 samples | −4.05 / +3.43 mV | tt | ±10 mV (stretch) | yes | extracted OTA, rest schematic |
| in-band noise, kT/C, OTA and comparator noise alone | 10.2 µV | ff_hot | ≤ 12 µV (own) | yes | model |
| integrator 1 step to 0.1 %, design target | 147.9 ns | ss_cold | ≤ 150 ns (own) | yes | extracted OTA, rest schematic |
| both integrators' output common mode from VCM at the phase ends, last 64 of 256 clocks | 1.35 / 2.82 mV | ff_hot | ≤ 10 mV (own) | yes | extracted OTA, rest schematic |
| decisions against the sign of integrator 2's output beyond 1 mV, 256 clocks | 0 | all | 0 (own) | yes | extracted OTA, rest schematic |
| spread of transferred charge over input and bit | 0.0252 % (0.0120 at tt) | ss_hot | ≤ 0.01 % (own) | no | extracted OTA, rest schematic |
| comparator offset, mean ± 3σ of 30 samples | −20.3 / +17.9 mV | tt | ±40 mV (own) | yes | schematic |
| analog power-down current with VDDD at 0 V; change from VDDD on | 0.330 µA; 0.15 % | ff_hot; ss_cold | ≤ 2 µA; ≤ 1 % (own) | yes | extracted OTA, rest schematic, kit flops |
| RSTN after the falling CLK edge at the logic's rst_n; its 20 to 80 % rise | 0.85 to 1.72 ns; 0.13 to 0.22 ns | ff_hot to ss_cold | inside the logic's constraints, 0.8 to 1.8 ns; 0.1 to 0.3 ns (own) | yes | schematic, kit buffer |
| drawn OTA: area, DRC errors, LVS | 9822 µm², 0, match | | zero errors, match | yes | layout |

The model's SNDR with each effect alone shows what limits it. At ss_hot, the worst corner, OTA flicker
noise alone leaves 90.8 dB, kT/C noise (the top gates' sampled charge among it) 92.3 dB, OTA thermal
noise 92.7 dB, integrator settling 95.7 dB, the leakage 125.4 dB and the comparator's offset and noise
127.2 dB, against 127.1 dB for the ideal loop at −6 dBFS (model bench, same run; the datasheet gives
every corner). Each of these is within 0.1 dB of the clean-clone CI run of commit 1ba713c, where all
effects together gave 86.7 dB at ss_hot. A `signoff sim` of the model bench at ss_hot on this run's
extraction gave 85.72 dB both with the reset flop and with the clock generator of commit d6d2fd8, so
the flop does not move it, and the 1 dB between the two CI runs is not traced.

Rows marked (own) are the project's design targets. Every row that is not met stands in signoff/pending
with its reason, and so do the misses of the corner crossings (the crossings document) and the CPU time
of the long runs and of the whole CI run. A recycling folded cascode, planned to close the settling, gain and charge-transfer
misses, was reviewed and run on the schematic in eleven variants, and is not drawn, because no variant
kept the hold-phase margin, the in-band noise and the input headroom at once (the note on the recycling
folded cascode). The folded cascode's top sources are driven class AB in the integrate phase instead
(reviewed as T1 to T6 in the design review), which brought integrator 1 within its 150 ns target at
the locked corners and within 200 ns at every crossing. All six planted faults are caught in the same
run: a dropped end dummy of the OTA's input pair (the LOD check), a broken bias start-up
(bias_start_ramp), a bias core resistor ten times too long (inband_noise), the top drive's coupling
capacitors crossed (settle_int1), the self-test window one count short and the decimator's last
differentiator delay one bit narrow (logic_bench).

Magic writes each merged finger array of the OTA as one device with M, and the kit sizes its mismatch
draw by w·l·mult, so `make extract` gives every merged device mult equal to its M. The offset above is
then the drawn arrays' own: 30 samples of the same bench on the schematic gave a σ within 3 % of the
extraction's (the document on the mismatch of the extracted OTA).

The whole self-test on transistors (`make selftest-tran`, the controller and the arbiter in Icarus
through d_cosim) raised PASS at tt with 128 ones counted and DONE after 288 clocks of SHORT, in 977 s of
transient analysis on one thread, on commit 2d85644 (with other runs beside it).

In the same CI run each 256-clock run took 1097 to 1144 s of transient analysis on one thread (mod_dc at
four corners and mod_dc_neg), against a budget of 8 minutes that stays open in signoff/pending. They
run with device bypass at reltol 1e-4, which keeps the decisions and the common mode of the runs without
bypass (the note on the conversion common mode); looser settings decided the comparator wrongly or
moved the common mode (the note on simulation time). That run of `.ci/run` took 1968 s of wall time and
223.6 minutes of CPU (221.9 user, 1.8 system, from `times`) on 8 cores with nothing else running,
against 30 minutes and 180 minutes, and ended with SIGNOFF OPEN for azuregauge (66 of 67 rows met, the
charge-transfer spread pending) and SIGNOFF PASS for ota. Both times are over their budgets and stand
in signoff/pending. Summed over this run's folders, the 256-clock runs took 98 minutes, the 30 offset
samples 29, the model bench 25, wake 19, vddd_off 13 and the planted fault of the top drive (integ_step
at four corners, where integrator 1 runs away) 8. The machine was slower than that of the earlier CI
runs: the clean-clone CI run of commit d6d2fd8, whose circuits differ from these only by the reset
flop, took 1161 s and 126.5 minutes of CPU, and in that of commit 1ba713c, on the same circuits as
d6d2fd8, the 256-clock runs took 60 minutes and wake 7. The reset flop itself costs no time: on this
machine the wake bench's netlist at tt took 211.9 s of transient analysis with it and 212.5 s without
it, and a 12 µs slice of mod_dc at tt took 77.6 and 79.2 s on 9,797 and 9,757 time points (two runs at
once in each case). Figures of two runs of the same circuits differ in the last digits, because
Magic lists the OTA's capacitors in another order in each extraction (integrator 1 at ss_cold settled
in 147.2 and 147.8 ns in two runs of the circuits of commit 1ba713c). On the earlier machine the same
script took 201.8 minutes of CPU on the clean clone of commit 64f81eb, before the 256-clock runs used
bypass and the charge-transfer, comparator-offset, integrator-step and vddd_off benches were made
cheaper (the note on simulation time).

Ports
-----

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog supply 1.62 to 1.98 V, ground |
| VDDD | supply | logic supply (self-test, decimator, calibration), equal to VDDA while the logic runs; may be switched off while PD is high |
| VINP, VINN | input | differential input, common mode 0.9 V, ±0.6 V differential full scale; beyond full scale, or with the common mode away from 0.9 V, a plate moves away from its reference, where no limiter acts |
| VREFP, VREFN | input | references, 1.2 V and 0.6 V; while the modulator runs, about a quarter of the OTA's top-source current (2 to 6 µA) flows out of VREFP and into VREFN to bias the DAC's current limiters |
| VCM | input | 0.9 V, output common mode of both integrators |
| CLK | input | 2 MHz, 50 % duty |
| PD | input | power-down, high is off, asynchronous |
| TEST | input | self-test request, asynchronous, acted on at its rising edge; must rise after RSTN is high |
| CAL | input | offset calibration request, asynchronous, acted on at its rising edge; must rise after RSTN is high |
| DEC[1:0] | input | decimation ratio R: 00 for 256, 01 for 512, 10 or 11 for 1024; synchronous to CLK |
| OFFSET_IN[23:0], OFFSET_WR | input | host write of the offset register (signed), taken at a rising CLK edge while OFFSET_WR is high |
| BIT | output | bitstream, valid from the rise of p1 plus the comparator delay |
| RSTN | output | low in power-down and through the wake hold; rises after the falling CLK edge that follows the integrators' release; resets the logic, also while VDDD returns |
| DONE | output | self-test finished, held until the next request or PD |
| PASS | output | self-test count of ones within 128 ± 12, valid while DONE is high |
| CAL_DONE | output | calibration finished and offset register loaded; falls when a calibration is accepted |
| DOUT[23:0] | output | signed word, offset removed, ±2^23 for ±0.6 V, saturating at 2^23 − 1 and −2^23; changes only with DRDY |
| DRDY | output | one CLK period high in the clock in which DOUT holds a new word |
| OFFSET_OUT[23:0] | output | the offset register, cleared by reset |

SHORT runs from the logic (self-test or calibration) to the modulator's input switches, and joins the first
sampling capacitors' input plates to VCM in place of the input. The modulator's netlist keeps it as a
port, so a test system can also drive it directly. While PD is high, a weak NMOS in the clock generator
(0.42 by 4 µm) holds SHORT at VSSA, so that SHORT has a defined level with VDDD off. A powered driver
that holds SHORT high in power-down loses 44 to 68 mV to it (vddd_off testbench, clean-clone CI run of
commit bb8ceec).

Operation
---------

The loop is the Boser-Wooley structure with two delaying integrators: a1 = b1 = 0.25, a2 = 0.5 and
b2 = 0.25. Each integrator samples on p1 and integrates on p2. The comparator decides at the rise of p1
on integrator 2's output, and the bit drives both DACs in the following p2. The ideal loop gives a ones
density of (1 + Vid / 0.6 V) / 2 for a DC input Vid, which is 185 of the first 256 bits from reset at
+0.45 full scale (0.7227) and 71 at −0.45 full scale (0.2773).

While PD is high the bias is off, the phases are held low, the OTA inputs are held at VSSA and the CMFB
switches hold the outputs at VCM and the CMFB control nodes at VBCM. After PD falls, two synchroniser
flops and three more rising CLK edges keep the integrators in reset (2.0 to 2.5 µs). During that hold
the CMFB switches open only in the non-overlap gaps, so that every bootstrap capacitor is recharged
after a long sleep. Both integrators are released together at a rising CLK edge.

VDDD may be switched off while PD is high, because the logic's leakage would otherwise add to the
power-down current. The routed logic (self-test, decimator and calibration, 341 flip-flops) leaks
36.5 µW at ff_100C_1v95, the kit's fast Liberty nearest above 85 °C and so pessimistic for 85 °C (the
CI run above), against the analog's 0.33 µA (0.65 µW at 1.98 V) at ff_hot. SHORT is the only input of
the analog part that comes from the VDDD domain, and the clock generator's pull-down holds it. CLK and PD come from outside the
block, and RSTN and BIT drive only gates of the logic. VDDD must be back within its range before PD
falls. RSTN then holds the logic in reset while its flops power up. It rises after the falling CLK edge
half a period after the integrators' release (2.25 to 2.75 µs after PD falls), so that the logic, which
captures on rising edges, leaves reset at the next rising edge with half a period of margin on either
side. DONE, PASS, CAL_DONE, DOUT, DRDY and OFFSET_OUT are not driven while VDDD is off, so a result
must be read, and the offset register saved, before VDDD is switched off.

The vddd_off testbench runs the whole modulator, with the OTA extracted, and wires SHORT, BIT and RSTN
to the kit's cells on VDDD: SHORT comes from an sky130_fd_sc_hd__or2_1 of two dfrtp_1 flops, as in the
logic's top, and a dfstp_1 stands for the request synchronisers. With PD high and CLK running, VDDD is
switched to 0 V and back, 10 nA is pushed into SHORT while VDDD is off, and PD then falls. A second
clock generator in power-down has its SHORT driven high by a powered flop. The CI run above gave:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| analog power-down current with VDDD at 0 V, change from VDDD on | 0.1543 µA, 0.096 % | 0.1262 µA, 0.15 % | 0.1341 µA, 0.11 % | 0.3302 µA, 0.090 % |
| highest SHORT while VDDD is off and returns | 0.91 mV | 0.81 mV | 1.06 mV | 1.60 mV |
| current into the VDDD rail at 0 V | 0.62 nA | 0.61 nA | 0.43 nA | 0.75 nA |
| flops out of their reset state after VDDD returns, SHORT not high after RSTN rises | 0 | 0 | 0 | 0 |
| drop of SHORT driven high against the pull-down | 60 mV | 68 mV | 44 mV | 58 mV |

Every switch with a terminal between about 0.6 and 1.2 V is a bootstrapped NMOS (bootsw), because at
1.62 V and −40 °C neither device of a transmission gate conducts there. The top drive's refresh switches are plain NMOS, because the line that they pass sits at 0.31 to 0.55 V at ss_cold, ss_hot and tt and reaches 0.77 V only at ff_hot, with 1.98 V on the gate. Switches whose nodes are held
only by capacitors (the CMFB control side) are bootref cells, whose boost is charged from VCM, so that
no boost charge is taken from those nodes. The top-plate switch closes on p2, before the DAC switches on
p2d.

Integrator 1's bottom plates move by up to 0.6 V at the start of the integrate phase. Each reaches
VREFN through an NMOS current limiter and the select bootsw, and VREFP through a PMOS current limiter
and a PMOS select switch. The limiters are biased from mirrors of the OTA's own bias, so a plate moves
no faster than the OTA output can follow, at every corner, and the summing node stays above −0.15 V.
The NMOS limiters carry 1.56 times and the PMOS limiters five times a top-source current. The OTA
follows them because its top sources are driven class AB in the integrate phase: the top drive
(circuits/topdrive.sp) couples each top source's gate through 0.6 pF to the opposite-going OTA input,
and refreshes it while c1 is high (hold phase, wake hold and power-down) from its own copy of vbp, so
the OTA delivers more than its quiescent current while it slews and adds about a third to its
transconductance in the integrate phase (the note on the class-AB drive of the OTA's top sources).
The bias core is a constant-gm core in weak inversion, whose current moves 1.9 times between ss_cold
and ff_hot. Integrator 2's bottom plates carry 100 fF each, which divides the turn-off charge of its
sampling and join switches while the plates float in the non-overlap gaps.

Self-test
---------

The logic (rtl/adc.sv) is held in reset while RSTN is low. TEST and CAL each pass two flops that reset
to 1 before their edge detectors (rtl/arbiter.sv), so that a request close to a CLK edge is never lost
and a request held high through reset starts nothing. One arbiter starts one sequence at a time, with
TEST before CAL when both rise at the same edge, and a request that arrives while SHORT is high is
dropped: it raises neither DONE nor CAL_DONE. On an accepted TEST the controller (rtl/selftest.sv)
asserts SHORT, waits 32 clocks, counts the ones of the next 256 bits, then raises DONE as SHORT falls,
and sets PASS when the count lies within 116 to 140. BIT is sampled at the rising edge of CLK, which
takes the previous clock's decision. A new request after DONE starts again.

Decimator and calibration
-------------------------

The decimator (rtl/decimator.sv) is a sinc3 filter: three integrators at the clock and three
differentiators at the word rate, on 31-bit unsigned modular arithmetic that holds every R exactly.
Mid-scale is subtracted after the last differentiator, the word is scaled to ±2^23 (rounded, at R = 512
and 1024), the offset register is subtracted on 26 bits and the result saturates to 24 bits.
model/decimator.py is the same filter in Python, and the logic bench checks the RTL against it word
for word and strobe for strobe.

| DEC | R | word rate | −3 dB | droop at 1 kHz | first null | use |
|---|---|---|---|---|---|---|
| 00 | 256 | 7812.5 S/s | 2043 Hz | −0.71 dB | 7812.5 Hz | the 1 kHz band |
| 01 | 512 | 3906.25 S/s | 1021 Hz | −2.87 dB | 3906.25 Hz | readings to a few hundred hertz |
| 10, 11 | 1024 | 1953.1 S/s | 511 Hz | beyond its 977 Hz Nyquist frequency | 1953.1 Hz | DC readings |

DRDY is held back for the first three words after reset, after a change of DEC, and after either edge
of SHORT, and for every word while SHORT is high, because those words hold a partly filled filter, the
shorted input, or both. The DEC register resets to 00, so a DEC other than 00 restarts the count at the
first clock after reset.

On an accepted CAL the calibration (rtl/calibration.sv) asserts SHORT, lets three words pass, averages
the next 8 words before the offset is subtracted (their sum plus 4, shifted right by 3), stores the
mean in the offset register, releases SHORT and raises CAL_DONE. A change of DEC during a calibration
restarts its count of words, and PD aborts it. From CAL to CAL_DONE it takes 10R + 4 to 11R + 3
clocks: at most 1.41 ms at R = 256, 2.82 ms at 512 and 5.63 ms at 1024. At R = 256 the 8-word mean
carries several codes of noise, so a calibration at R = 1024 leaves the best zero (within a code of
zero in the logic bench).

The offset register is the host's too. It reads on OFFSET_OUT and is written through OFFSET_IN with
OFFSET_WR, and a calibration that ends in the same clock as a write wins. Reset clears it. A host can
therefore keep the register while VDDD is off in power-down and write it back after the wake instead of
calibrating again, or make a system calibration: apply zero at its own input pins, read the mean of
words with the register at zero, and write that mean. What calibration leaves is the offset's drift
with temperature and supply (the offset drift document).

Layout
------

The OTA, which serves both integrators, is drawn by layout/ota.py. The top sources' gates are ports of
their own (vbtp, vbtn), which the top drive sets. The input pair, the fixed sinks, the
common-mode sinks, and the tail with the top sources are each one shared-diffusion fingered array in
common centroid, with dummy fingers at both ends whose end strips lie on the array's common node, so
the dummies are shorted devices. Every matched gate lies at least 5 µm from its diffusion edge, so
length-of-diffusion stress, which Magic's extraction can't show, acts alike on both halves of every
pair. The schematic carries the drawn fingers, dummies, sa, sb and junction areas, so LVS needs no
ignore rules, and signoff/ota.toml judges the drawn block alone.

![OTA layout](doc/ota_layout.png)

Use
---

Two commands do the whole set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the gm/ID and delay tables, prints the sizes, converts at +0.45 full scale at the typical corner with the model beside it and prints the ones density beside the ideal loop's (about 18 minutes, most of it the 256-clock run) |
| `make test` | what CI runs: the tables, the sizing scripts, the measurement tests, the OTA's extraction, `signoff run` on every configuration in signoff/, and the list of open items |

While designing, one bench at one corner is run with `signoff sim signoff/azuregauge.toml BENCH --corner tt`.
Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the OTA into build/layout/ota.gds |
| `make lod` | checks that every gate of every matched array of the OTA lies at least 5 µm from its diffusion edge |
| `make extract` | extracts the OTA with Magic (merge conservative, capacitance only) into build/layout/ota.spice, which every bench simulates |
| `make crossings` | runs each block's shortest bench at the corners that the specification's ranges allow beyond the locked four (doc/crossings.rst), outside CI |
| `make flow` | places and routes the self-test controller with the stock OpenROAD flow into build/flow and prints its violations, slack and leakage |
| `make selftest-tran` | runs the whole self-test on transistors at typical, the controller in Icarus through d_cosim (about 15 minutes on one thread), outside CI |
| `make datasheet RUN="..."` | writes doc/results.rst and the datasheet's curves from the last `make test` in this tree |

The project needs these tools: ngspice 45 with its XSPICE code models, Python 3 with NumPy, pytest and
gdstk (matplotlib to redraw the plots), GNU make, Magic, netgen and KLayout, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME and OpenSTA, the SKY130 PDK (sky130A and
sky130_fd_sc_hd under PDK_ROOT) and signoff, the sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending,
which CI prints.

Layout of the project
---------------------

| folder | contents |
|---|---|
| circuits/ | one cell a file: ota, topdrive, cmfb, bootsw, bootref, strongarm, srlatch, clockgen, bias, and the levels above (integrator, modulator) |
| benches/ | ngspice decks and the Python measurements that read their tables |
| sizing/ | gm/ID and delay tables, and the sizing scripts |
| model/ | the ideal loop, the model's difference equations, its noise sequences, spectrum and parameter readers, and the command of the model, mod_dc and noise benches |
| rtl/ | the logic's top (adc), its arbiter, self-test controller, calibration and sinc3 decimator, the testbenches' ideal loop, their self-checking testbenches and the reset test, and their Icarus runner |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script, sign-off timing, and the layout plot's generator |
| layout/ | the OTA's gdstk script with its LOD marker file, the LOD check, the Magic extraction script and the script that gives the extraction's merged devices their mult, and the layout plot's generator |
| signoff/ | the sign-off configurations (the models one and the drawn OTA's), the locked limits, the pending list, and the configurations of the crossings and of the self-test on transistors, both outside CI |
| tests/ | tests of the measurement code and the LOD check, with the inputs that the project wrote in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its generated results table and curves (and their generators), the design review, the crossings, the simulation-time note and the design failure notes |
