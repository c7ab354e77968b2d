Design review
=============

The architecture was reviewed against the specification before any circuit was drawn. Each finding
below was worked through as a concrete case at the worst corner and changed the architecture. No requirement
was eased. A second reading of the architecture added the cases C1 to C3. The repairs D1 to D3 changed the
reference paths and the bias, and that change was read again against the specification by a reviewer
who had no part in it, with small ngspice decks of the reviewer's own (ideal virtual ground in place of
integrator 1's OTA, no CMFB, no extraction), which added the cases D4 to D7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold (1.62 V, -40 C) neither device of a transmission gate conducts between about 0.6 and
       1.2 V, so the input, short, reset, CMFB and integrator 2 sampling switches see tens of megohms.
     - high
     - Every switch with a terminal in that band is a bootstrapped NMOS (bootsw). The DAC switches to
       VREFN are bootsw too, because a plain NMOS at 0.6 V has about 50 mV of overdrive at ss_cold.
     - bootsw_ron bench (0.45 to 1.35 V) and its row at ss_cold; the every-corner rows
   * - R2
     - Integrator 2 was not benched, and the bench figures did not carry the locked names, so eight
       binding rows could not run. Integrator 2 has the highest crossover in its sample phase.
     - high
     - ota_loop and integ_step cover both integrators under the locked names. Integrator 2 carries a
       load capacitor on each output.
     - ota_loop and integ_step rows at every corner
   * - R3
     - With all coefficients at 0.5 the first integrator swings to +-0.47 V at 0.7 FS, where the
       output stage leaves the OTA with little gain at 1.62 V.
     - high
     - a1 = b1 = 0.25 (Ci1 = 4 pF), a2 = 0.5, b2 = 0.25 on a separate DAC capacitor. The bitstream is
       unchanged and the swings halve.
     - gain_min_db of ota_loop (gain over +-0.23 V)
   * - R4
     - One VBCM for two OTAs at different currents leaves one output common mode 24 to 74 mV off VCM,
       because the SC CMFB error is not divided by loop gain.
     - high
     - Both OTAs are identical at the same current, and VBCM comes from a replica of the
       common-mode-controlled sink.
     - cm_error_int1_mv and cm_error_int2_mv of the wake bench (at most 5 mV)
   * - R5
     - At the start of the integrate phase the DAC step kicks the summing node below VSSA, where the
       off NMOS switches on that node conduct signal-dependent charge at ff_hot.
     - medium
     - The top-plate switch closes first, and the PMOS DAC switch turns on slowly (see C2). The
       bootstrapped VREFN switch still turns on in about 1 ns.
     - sumnode_min_v of integ_step (at least -0.15 V at ff_hot); unmet at -0.37 V, open after three
       recorded attempts (note on the summing-node kick)
   * - R6
     - The PMOS pair's common source sits near 1.2 V at ss_cold, which leaves about 0.4 V for the tail.
     - medium
     - One tail device with a low Vdsat, PD on gates only, the pair's well tied to its common source.
     - tail_headroom_mv of ota_loop (at least 50 mV at ss_cold)
   * - R7
     - The power-down budget had no line for clock power, which costs about 4 uA per toggling
       picofarad at ff_hot.
     - medium
     - CLK is gated right after its receiver; in PD only the receiver and the flop clock pins toggle.
     - pd_current row at ff_hot
   * - R8
     - The self-test controller had no reset, so its outputs start unknown.
     - medium
     - Reset from PD, asserted asynchronously and released through the clock generator's synchroniser.
     - the logic reset row (the controller is not built yet)
   * - R9
     - PD passes two synchroniser flops before the wake counter counts, so a four-edge hold ends too late.
     - low
     - Three edges after the synchroniser, and wake is the last exit from the 10 mV band.
     - wake row at every corner
   * - C1
     - After a long sleep the bootstrapped reset switches have lost their boost, because the gated clock
       never recharges them, so the outputs are released at a wrong common mode.
     - high
     - The reset to VCM is made by the CMFB switches. During the wake hold both switch sets are closed
       in every phase and open only in the non-overlap gaps, where every boost capacitor recharges, so
       the outputs are held at VCM up to the release.
     - wake bench, started with discharged boost capacitors and outputs and CMFB capacitors off target
   * - C2
     - A slowed top-plate switch moves the negative kick onto the sampling capacitor's top plate, where
       the charge lost through the off switch to VSSA is not seen by any bench.
     - medium
     - The top-plate switch closes on p2, before the DAC switches on p2d, so that the top plate and
       the summing node are one node during the kick. A slowed VREFN path met the summing-node bound
       but lengthened settling at ss_cold past its limit, so it is not in the netlist.
     - topplate_min_v of integ_step (open, -0.38 V at ff_hot); charge_transfer bench, spread of the
       transferred charge over input and bit at most 0.01 % at tt and ff_hot
   * - C3
     - TEST has no synchroniser, so a request near a clock edge can be stored as seen while the state
       stays idle, and DONE never rises.
     - medium
     - TEST passes two flops, reset to 1, before the edge detector.
     - pending with the self-test controller
   * - D1
     - Integrator 1 settled by slewing against its own DAC kick. The VREFN bootsw moved the 1 pF
       bottom plate by up to 0.6 V in about 1 ns, the lightly loaded output followed the summing node
       about 0.4 V the wrong way, and the OTA slewed 0.7 V for a 0.3 V step (193 ns at ss_cold). The
       same kick took the summing node and top plate to -0.37 V at ff_hot and spread the transferred
       charge by 0.09 %.
     - high
     - Each bottom plate reaches its reference through a current limiter mirrored from the OTA's bias
       (NMOS to VREFN behind the bootsw, PMOS from VREFP behind a PMOS switch), so the plate moves no
       faster than the OTA output follows. The bias core runs in weak inversion, which cut the current
       spread from 2.45 to 1.9 between ff_hot and ss_cold, and integrator 2's plates carry 100 fF each.
       The 150 ns design target is still missed at ss_cold and ss_hot after twelve recorded attempts
       (note on the summing-node kick).
     - integ_step rows settle_int1, settle_int2, their 150 ns targets, summing_node_min and
       top_plate_min at every corner; charge_transfer_spread at every corner; active_current_target
   * - D2
     - bias_settle was judged at ss_cold alone, with the reason that the bias starts slowest there, but
       the same run gave 2.18 us at ss_hot and 1.63 us at ff_hot against 1.19 us at ss_cold, so at
       ss_hot the integrators were released before the bias had settled.
     - medium
     - The row is judged at every corner. vbn has a branch of its own, so the sink gates of both OTAs
       are out of the core loop (note on bias settling).
     - bias_settle of bias_start at every corner
   * - D3
     - The summing-node and top-plate rows were judged at ff_hot alone with the reason that the off
       switches leak most there, but runs of the unchanged design gave the lowest figures at ss_cold
       (-0.400 V and -0.403 V against -0.368 V and -0.376 V at ff_hot).
     - low
     - Both rows are judged at every corner. tail_headroom stays at ss_cold, where the same run gives
       the least headroom, and clock_pd_current at ff_hot, where the clock generator's power-down
       current is highest. charge_transfer_spread, judged at tt and ff_hot for the reason that the off
       switches leak most at ff_hot, is judged at every corner too, because the cause of the spread that
       is left is not traced, so no corner can be shown beforehand to be the worst. It was traced later
       (note on the sampled charge), and the slow corners then gave the highest figures (0.0227 % at
       ss_hot, clean-clone CI run of commit 48ce7b4), so the row stays at every corner.
     - integ_step and ota_loop rows at every corner; clock_phases at every corner
   * - D4
     - A select switch in a limiter's source drops about 11 mV, which cuts a weakly inverted limiter's
       current by a third: 0.71 of the top-source current on the VREFN side and 0.66 on the VREFP side
       at ss_cold, against nominal ratios of 1.25 and 2. The plates then ramp for most of the phase.
     - high
     - Tried as attempt 12 (switch on the plate side, limiter source on the reference). The limits
       reached their ratios, but with the real OTA integrator 1 settled in 238 to 242 ns at ss_cold
       against 186 ns, because the VREFP plate's last millivolts then crossed the limiter's triode
       region through the small switch. The netlist keeps the limiters next to the plates.
     - integ_step at every corner; note on the summing-node kick
   * - D5
     - A limiter acts in one direction only. At twice full scale, or with the input common mode away
       from the middle of the references, a plate moves away from its reference and steps at about
       0.3 V/ns again; a plate sampled above VREFP + 0.5 V forward-biases the PMOS limiters' drains in
       their VREFP well.
     - medium
     - None in the circuit. The input range (differential within +-0.6 V, common mode 0.9 V) is stated
       in the README's ports and operation.
     - not covered by a bench
   * - D6
     - In the unselected path the limiter's source floats and keeps discharging into its plate, which
       leaves 13 to 56 uV on the plate at the end of the phase, depending on input and bit history
       (about 57 ppm of full scale).
     - low
     - None yet. It is below the 80 dB row and is one of the suspects for the charge spread that the
       charge_transfer bench still measures. The spread was later traced mostly to the top-plate
       sampling switch and integrator 1's finite-gain leakage (note on the sampled charge); the plates'
       end error against the references was about 10 uV at full scale there, proportional to the step.
     - charge_transfer_spread (open)
   * - D7
     - The reference mirrors have little headroom at ss_cold: the VREFN diode's gate at 1.41 V leaves
       208 mV for a PMOS mirror that needs 163 mV, and the VREFP diode's gate at 0.11 V puts its NMOS
       mirror in triode, 16 % below its current.
     - low
     - None. The ss_cold rows hold with the limits as they are (summing node -0.115 V, integrator 1
       within 186 ns), and a larger limit there deepens the summing-node dip.
     - integ_step at ss_cold

Review of the sign-off at commit c6446ef
----------------------------------------

The landing at commit c6446ef was read again against the specification and its CI run. The cases E1
to E10 came from that reading and from the runs that repaired it. Each repair was run on the working
tree with ``signoff sim`` at the bench's corners before the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The 256-clock transistor run was made twice at every corner (mod_dc and the agreement bench),
       and CI took 262 minutes of CPU on 8 cores, more than two hours on 2 cores.
     - high
     - mod_dc is one command that runs the transistors and then the model over the same clocks. The
       offset bench reads one four-clock pattern (the document on the mismatch of the extracted OTA), the
       charge-transfer run measures seven phases (note on the first charge step after the wake hold) at
       reltol 2e-4 with the absolute tolerances a decade below the defaults, the comparator offset bench
       ramps over +-60 mV and then +-4 mV on the same input steps at reltol 1e-4, vddd_off averages four
       clock periods and stops 3 us after PD falls, and the 256-clock runs use device bypass at reltol
       1e-4 (note on simulation time).
     - CI wall and CPU time in the README
   * - E2
     - The agreement bench compared the counts of ones, which any near-ideal model matches (185 of
       256).
     - medium
     - mod_dc prints the first clock at which the model's bit and the transistors' bit differ and the
       rms difference of integrator 2's output at the decisions before it. The model takes the first
       decision, a tie at reset, from the transistors.
     - model_first_difference and model_state_difference, reported at every corner
   * - E3
     - The common mode of the 256-clock runs was never read. With device bypass it came to 10.7 mV
       from VCM at ff_hot, where the circuit gives about 5 mV.
     - medium
     - The 256-clock runs drop device bypass (note on the conversion common mode).
     - conversion_cm_int1 and conversion_cm_int2 at every corner
   * - E4
     - At the default trtol the StrongARM decided up to 21 of 256 inputs wrongly at ss_cold, some of
       them 89 mV from its threshold. The count of ones hid it, because the loop shapes a wrong
       decision like quantisation error.
     - high
     - The 256-clock runs use trtol 3, which made no wrong decision at any corner and the same bits
       as trtol 1 for 101 to 213 clocks (note on simulation time).
     - conversion_decisions at every corner
   * - E5
     - Magic writes each merged finger array as one device with M, which leaves the kit's mismatch
       draw at one finger's area, so the extraction's offset was twice the schematic's.
     - medium
     - make extract gives every merged device mult equal to its M (note on the
       mismatch draw of the merged OTA arrays).
     - offset_stretch, and the comparison in the document on the mismatch of the extracted OTA
   * - E6
     - The offset row judged the mean plus 3 sigma only, so the lower tail (-9.98 mV) was never judged.
     - medium
     - The locked row judges both tails.
     - offset_stretch
   * - E7
     - The LOD check's markers sat on layer 210 of the product GDS, which Magic reports as unknown on
       every read.
     - low
     - The markers are in a file beside the GDS that names its cell and digest (note on the
       LOD markers in the OTA's GDS).
     - tests of the LOD check with a missing and a mismatched marker file, and the ota_end_dummy fault
   * - E8
     - The logic's leakage was read at -40 C (1.21 nW), while the power-down row holds at 85 C.
     - low
     - The flow reads it from ff_100C_1v95, the fast Liberty nearest above 85 C, which is
       pessimistic for 85 C.
     - the flow bench's leakage figure and its tests
   * - E9
     - With VDDD switched off in power-down, SHORT was held only by the dead flop: 10 nA lifted it to
       448 mV at tt and raised the power-down current by 4 %.
     - high
     - A weak NMOS in the clock generator, gated by its power-down signal, holds SHORT at VSSA (note on
       SHORT left to the dead logic with VDDD off).
     - vddd_off rows at every corner
   * - E10
     - The charge-transfer figures accepted an inverted output or DAC sign (every step ratio -1) as a
       spread of zero.
     - medium
     - The figures refuse a step ratio outside 0.5 to 1.5.
     - tests of the charge-transfer figures

Review of the decimator and the offset calibration
--------------------------------------------------

The section of the plan on the decimator and the offset calibration was reviewed before it was built,
and the cases F1 to F6 became requirements, each with its own test. F7 to F9 came up while the logic
and its benches were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With BIT taken as +-1, a sinc3 on 1 + 3 log2(R) bits wraps an all-ones stream to negative full
       scale, so an over-range rail reads as a dead one, and DOUT can't hold +2^23 either.
     - high
     - BIT enters as 0/1 into unsigned modular arithmetic, mid-scale is subtracted after the last
       differentiator, and the word saturates at 2^23 - 1 and -2^23 after the offset is subtracted on
       26 bits.
     - the model's tests of all ones and all zeros at every R and of the offset's saturation; the logic
       bench's word-for-word cases (all ones and zeros at each R, full scale with a negative offset)
   * - F2
     - At R = 1024 the Nyquist frequency (977 Hz) lies below the 1 kHz band.
     - high
     - R = 256 is the default; 512 and 1024 serve DC readings, and each R's passband, droop and first
       null are stated.
     - adc_sndr at R = 256 at every corner
   * - F3
     - Words of the shorted input, and words that mix shorted and live input, carried DRDY and read as
       0 V or an undervoltage.
     - high
     - DRDY is held back for three words after reset, a change of DEC and either edge of SHORT, and while
       SHORT is high.
     - the model's DRDY tests and the logic bench's SHORT, DEC-change and reset cases
   * - F4
     - TEST and CAL on one edge both ran, with two owners of SHORT.
     - high
     - One arbiter with TEST first; a request that is not accepted raises neither DONE nor CAL_DONE.
     - adc_tb cases: both on one edge, CAL during a test and the reverse
   * - F5
     - Every sleep cleared the offset register, and a CAL raised with the PD release was lost.
     - high
     - The host reads and writes the register, and a request must rise after RSTN is high; one held
       high through the release starts nothing.
     - adc_tb cases: PD falling with CAL high, PD rising during a calibration, a register write during
       conversion
   * - F6
     - The logic's leakage at ff_100C_1v95 is 36.6 uW for the routed top, against the analog's 2 uA
       power-down budget.
     - high
     - VDDD may be switched off in power-down (E9), and the host keeps the register (F5).
     - logic_leakage of the flow bench, vddd_off rows
   * - F7
     - The flow's timing reports were refused for open SUM pins of adder cells, and then for the open
       output of a tie cell behind a decimator flag that held 1 after the first clock.
     - medium
     - ABC maps the arithmetic without the adder cells, and the flag is gone (note on the adder cells
       with open outputs).
     - the flow bench's rows
   * - F8
     - One offset sample at 85 C and 1.62 V moved integrator 1 by half a DAC step on two clocks at the
       default trtol.
     - medium
     - The offset bench runs with trtol 1 (note on the offset bench's step control).
     - make offset-drift, offset_stretch
   * - F9
     - At R = 256 the 8-word mean of a calibration carries several codes of noise (-2.5 codes after a
       calibration in the logic bench, against -0.5 at R = 1024).
     - low
     - The datasheet recommends calibrating at R = 1024.
     - the adc_tb calibration case at R = 1024

Review of the recycling folded cascode
--------------------------------------

A recycling folded cascode was planned to replace the OTA of both integrators (note on the recycling
folded cascode): the input pair split into halves, a 1:3 NMOS mirror at l = 2 um recycling half b's
current into the opposite folding node, the CM control moved to a split PMOS top source, and a half
recycling replica for VBCM. The plan was read against the specification by a reviewer who had no part
in it, with schematic decks of the reviewer's own built from signoff's run decks, estimated wire
capacitance on the new nodes, at the four locked corners and the crossings. The reviewer's decks gave the
present extracted OTA's own signoff figures (78.7 deg and 65.7 dB at ss_cold, 53.8 and 57.2 dB at the
two gain crossings). The cases G1 to G6 are the reviewer's. G7 came from eleven schematic variants run
through ``signoff sim`` (the note's table). No case was mended by a change of the drawn OTA, because the
stage was not built.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Hold-phase margin of integrator 1 is 44.6 to 48.4 deg at the eight corners and crossings
       (present 78.7 to 80.9 deg), and integrator 2's 46.8 to 49.7 deg, against the specification's
       55 deg. Gm doubles (226 against 105 uS at tt) and the crossover moves to 44 to 62 MHz, onto the
       mirror's pole at 45 to 57 MHz, with its zero near four times the pole.
     - high
     - The crossover must stay well under the mirror pole. With l = 1 um mirrors (pole near 189 MHz)
       the margin is 59.8 to 62.8 deg, which breaks G2. The stage is not built.
     - ota_loop rows; the note on the recycling folded cascode
   * - G2
     - Flicker at 100 Hz is 784 nV/rtHz at tt and 831 at ss_hot (present schematic 420 and 451), the
       in-band noise 16.1 and 17.2 uV against 12 uV, and the noise-only SNR 82.4 and 81.9 dB, 2 dB over
       the specification's 80 dB. The mirror inputs make 63 % of the output flicker and the outputs
       21 %. Mirrors large enough for parity (about 400 um2 a side) put the pole at 8.4 MHz and the
       margins at 41 to 44 deg; at a fixed pole the mirror's noise scales with its gm times the pole.
     - high
     - None within the stage at this current. Source degeneration on res_high_po, tried in the note's
       variants, needs more drop than the input half b has room for (G7). The stage is not built.
     - noise bench (inband_noise); the note on the recycling folded cascode
   * - G3
     - Gain over the swing is 58.5 dB at ss, 85 C, 1.62 V and low passives, not the plan's +6 dB: Gm
       rises 2.2 times and the output resistance falls to 0.28 times, and vbnc, sized for the 8 um sinks,
       holds the folding node at 0.51 V where the mirror needs 0.16 V, so the NMOS cascode has 0.165 V
       against 0.175 V at the low end.
     - medium
     - vbnc re-derived for the mirror (0.12 V lower gives 61.4 dB there).
     - gain_min_db of ota_loop at the crossings
   * - G4
     - The replica's NMOS cascode is in triode (47 against 111 mV at ss_cold), VBCM is 0.30 V at
       ss_cold, and the static CM error reaches -10.3 mV at ss, 85 C, 1.62 V, low passives (present
       0.4 to 0.5 mV); the wake bench there gives 6.8 mV and 4.37 us against 5 mV and 3.5 us.
     - medium
     - Hold the replica's output at VCM, for example with a level shift, so that its cascode and
       mirror see the OTA's voltages.
     - cm_static_error_mv of ota_loop, the wake bench at the crossings
   * - G5
     - OTA-alone offset sigma is 1.87 mV against 1.42 mV (100 mismatch copies at tt), about 6.3 mV
       3 sigma with the rest of the offset bench, against the 5 mV target.
     - medium
     - Larger mirrors, which conflicts with G1.
     - offset bench
   * - G6
     - Fully steered, half a cuts off and the mirror sinks 6I (66 uA at ss_cold), so the slew is 5I
       sinking against I sourcing, not 2I and I. No budget was shown broken: integrator 1 settles in
       148.8 ns at ss_cold on the schematic.
     - low
     - The plan's slew figures corrected (note on the recycling folded cascode).
     - integ_step
   * - G7
     - With the input common mode at VSSA the pair's common source is 0.95 to 0.99 V at 85 C, and the
       recycling node of a small degenerated mirror sits at 0.86 to 0.95 V: half b keeps 0.07 to
       0.09 V with 20 kohm and has no bias point with 40 kohm.
     - high
     - None found; the recycling folded cascode is not drawn, and the misses stay pending.
     - the note on the recycling folded cascode

Review of the class-AB top drive
--------------------------------

The top drive (note on the class-AB drive of the OTA's top sources) was planned to speed integrator 1
at ss_cold: each top source's gate coupled through 0.6 pF to the opposite-going OTA input, refreshed
while c1 is high, and the DAC limiters widened. The plan and a schematic prototype were read against
the specification by a reviewer who had no part in them, with ngspice decks of the reviewer's own built
from the prototype's run decks (loop gain by Tian's method, the whole-modulator wake, bias_start with
the drive in its wake-hold state, charge transfer, the switch's resistance) at the four locked corners
and five crossings. In the prototype the gates were refreshed from the bias core's vbp through a
transmission gate. The cases T1 to T6 are the reviewer's; the fixes were made before the drive was
drawn into the netlist.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - In power-down the gates sit at VDDA and the summing nodes at VSSA, so the four coupling
       capacitors hold about 1.3 V each, and at wake the core's vbp had to remove about 3 pC.
       bias_settle with the drive in its wake-hold state was 1.66, 2.00, 2.06 and 1.42 us at tt,
       ss_cold, ss_hot and ff_hot against 1.5 us (0.78 to 1.51 us without it), and vbp was still
       2.3 to 3.8 mV low 1.5 us after power-down.
     - high
     - Each drive refreshes from its own line: a PMOS diode at top-source density (half a top source)
       fed by two sink fingers on vbn. bias_start now holds both drives in their wake-hold state and
       reads a copy of a top source on a refreshed gate; bias_settle is 1.02, 0.94, 1.17 and 0.80 us.
     - bias_start (bias_settle)
   * - T2
     - The benches passed the OTA eleven nodes and the layout's port list had eleven, so the runs and
       LVS would fail; tying the new ports to vbp would hide the drive (integrate-phase crossover 13.0
       against 17.3 MHz, and cb halves the hold-phase crossover).
     - medium
     - ota_loop and model_ota hold a drive in every network, open (c1 low, gates on 1 Gohm) in the
       integrate phase and refreshing in the hold phase; bias_start as in T1; ota_alone and the gain
       servo keep the gates on vbp, the DC state. The layout carries vbtp and vbtn as ports, and the
       model draws the gates' sampled charge as white noise (model_ota measures it).
     - ota_loop, noise, bias_start; LVS of signoff/ota.toml
   * - T3
     - With the refresh on the core's vbp, vbp moved −3.8 to +1.5 mV each clock at ss_cold and −6.0 to
       +1.0 mV at ff_hot (±0.2 mV without the drive), and sat 10 to 14 mV low through the first p1 after
       the release.
     - low
     - The refresh line of T1 keeps these kicks off vbp.
     - integ_step, wake
   * - T4
     - The plan's noise formula was off: the sampled charge refers to the input as gm(top) / (gm(pair) +
       k gm(top)), 35 to 43 uV differential a clock and 1.1 to 1.4 uV in band, so "no worse than now"
       needs the lower OTA noise of the integrate phase to be shown.
     - low
     - The model draws the measured term under the kT/C effect; the noise bench gives the in-band
       noise with it (datasheet).
     - noise bench (inband_noise)
   * - T5
     - The PMOS half of the refresh switch conducts 8e-16 to 8.8e-6 S against 4.3e-4 to 8.4e-4 S for the
       NMOS (vbp 0.31 to 0.77 V); it added only c1b feedthrough and load on c1.
     - low
     - NMOS switches alone. In power-down the line floats towards VDDA and the PMOS cascodes, whose
       gate line is pulled to VDDA, hold the top sources off.
     - wake (pd_current)
   * - T6
     - The limiter comments gave the old ratios, and the gate nodes had no wire load.
     - low
     - Comments give 1.56 and 5 times a top-source current; 5 fF on each gate and on the line.
     - none

Review of the reset release
---------------------------

RSTN was moved to a flop on the falling CLK edge (note on the logic reset released inside the flops'
removal window). The change was read against the specification by a reviewer who had no part in it,
with ngspice decks of the reviewer's own of the clock generator at the four locked corners: PD pulses
of 0.15 to 3 ns and PD edges near either CLK edge, CLK stopped, VDDD switched off, and the power-down
current. The reviewer ran neither the whole modulator, nor the flow, nor the crossings. W1 is the fault
that led to the change, and W2 to W4 are the reviewer's. W2 and W3 were mended before the change was
built.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - RSTN rose 0.53 to 1.14 ns after the capturing CLK edge, against 2 ns in the constraints.
       Removal slack −0.49 ns at ss_100C_1v60.
     - medium
     - RSTN released on the falling edge, measured window in the constraints.
     - reset_release rows, flow
   * - W2
     - The ones density and the model comparison counted decisions from RSTN's rise, so with RSTN half
       a period later they would start at the clock after the release. The model's first differing
       bit moved to clock 1 (150 mV rms on integrator 2) in the reviewer's shifted model.
     - medium
     - Decisions are counted from the fall of the integrators' rst.
     - mod_dc (first_difference_clock), density tests
   * - W3
     - A PD pulse of 0.4 to 0.6 ns at ss_cold (0.25 ns at ff_hot) latched hold and raised rst, while
       the new flop, set from PD, lost its set, so the logic ran for up to 350 ns with the integrators
       in reset.
     - low
     - hold sets the new flop, so RSTN is low whenever rst is high (648 and 649 ns low at ss_cold in
       the reviewer's deck).
     - none in CI, the reviewer's decks
   * - W4
     - With PD falling 0.4 ns before a rising CLK edge the integrators are released 2.50191 us after PD
       at ss_cold, outside the 2.0 to 2.5 us of wake_release, which is judged at one phase of PD. The
       circuit before the change gave 2.50213 us.
     - low
     - None. A window one period wide can't hold the 1 to 2 ns of delay at every phase; listed in
       signoff/pending.
     - signoff/pending (wake_release_pd_phase)
