Recycling folded cascode for the integrators
============================================

The drawn OTA misses three of the project's targets at the slow corners and at the crossings: integrator
1 settles to 0.1 % in 187 ns at ss_cold (target 150 ns) and 205 ns at ss, −40 °C, 1.98 V with high
passives (limit 200 ns), the gain over the ±0.23 V swing falls to 57.2 and 53.8 dB at 85 °C, 1.62 V and
low passives (target 60 dB), and the charge-transfer spread is 0.0116 to 0.0223 % (target 0.01 %). The
recycling folded cascode (Assaad and Silva-Martinez, "The Recycling Folded Cascode: A General
Enhancement of the Folded Cascode Amplifier", IEEE Journal of Solid-State Circuits, 2009) was the first
candidate to replace it. This note records the plan, the schematic runs made on it and why it is not
drawn.

Plan
----

The input pair is split into two equal halves a side. Half a drains into its folding node, as the whole
device does now. Half b drains, through an NMOS series device on vbnc, into the diode of an NMOS mirror
whose output, three times wider, sinks at the opposite folding node. With the tail, the output branches
and the supply current unchanged, the transconductance becomes gm(a)·(1 + K) = 2·gm1, and the plan expected
the slew current on the sinking side to double and the DC gain to rise by about 6 dB. The NMOS folding sinks become the mirrors, so the
common-mode control moves to the top: each top source is split into a fixed half on vbp and a half on
vcmfb, and the bias's replica becomes a half recycling stage whose PMOS CM half takes its gate from the
replica's output (VBCM about 0.5 V at tt and 0.3 V at ss_cold). The CMFB cell keeps its sense, because
a higher vcmfb lowers the top current as it raised the sink current before.

Runs
----

Each variant was written into a working copy's circuits/ota.sp and circuits/bias.sp (the replica at
half current and the same finger widths) and run through ``signoff sim --schematic``: ota_loop at the four
locked corners unless stated, the noise bench at tt and ss_hot, and an operating point of the ota_loop
deck to read the input half b's source-drain voltage (the common source cs less the recycling node).
The present OTA's figures come from the clean-clone CI run of commit 1d9fba7 and from ``signoff sim`` of
the noise bench at tt, both on its extraction. The run folders were in working copies outside the
project and were not kept.

.. list-table::
   :header-rows: 1

   * - variant
     - mirror fingers (w / l, um), degeneration
     - input halves
     - lowest hold-phase margin
     - gain over the swing
     - in-band noise tt / ss_hot; OTA flicker at 100 Hz, tt
     - half b Vsd at ss_hot
   * - present folded cascode
     - sinks 3.6 / 8, none
     - one device, 48 um2
     - 78.7 deg (extracted, ss_cold)
     - 60.8 dB (ss_hot)
     - 9.7 / 10.6 uV; 405 nV/rtHz
     -
   * - rfc: K = 3
     - 4.5 / 2, none
     - 24 um2
     - 44.3 deg (ff_hot)
     - 65.3 dB
     - not run
     - not read
   * - rfc1
     - 4.5 / 1, none
     - 24 um2
     - 59.7 deg (ss_hot and ff_hot only)
     - 64.6 dB
     - 25.6 / 27.2 uV; 1409 nV/rtHz
     - not read
   * - rfc2
     - 3 / 0.5, 20 kohm
     - 24 um2
     - 63.8 deg (tt)
     - 64.8 dB
     - 13.4 / 15.0 uV; 675 nV/rtHz
     - not read
   * - v3: rfc2 at 40 kohm
     - 3 / 0.5, 40 kohm
     - 24 um2
     - not run
     - not run
     - 11.3 uV at tt; 558 nV/rtHz
     - not read
   * - v4: rfc2 at l = 1 um
     - 3 / 1, 20 kohm
     - 24 um2
     - not run
     - not run
     - 11.2 uV at tt; 524 nV/rtHz
     - not read
   * - v5: rfc2 with 6 um fingers
     - 6 / 0.5, 20 kohm
     - 24 um2
     - not run
     - not run
     - 11.5 uV at tt; 546 nV/rtHz
     - not read
   * - v6
     - 3 / 1, 40 kohm
     - 36 um2
     - no margin at ss_hot: loop gain below 1
     - not measured at ss_hot
     - 9.8 uV at tt; 447 nV/rtHz; not biased at ss_hot
     - 0.035 V
   * - rA
     - 6 / 1, 10 kohm
     - 36 um2
     - 51.0 deg (ff_hot)
     - 67.2 dB
     - 11.9 / 12.6 uV; 550 nV/rtHz
     - 0.195 V
   * - rB
     - 9 / 1, 10 kohm
     - 36 um2
     - 47.0 deg (ff_hot)
     - 67.3 dB
     - 11.0 / 11.7 uV; 488 nV/rtHz
     - 0.224 V
   * - rC
     - 3 / 0.5, 20 kohm
     - 48 um2
     - 58.2 deg (ss_cold)
     - 65.9 dB
     - 12.5 / 14.9 uV; 612 nV/rtHz
     - 0.067 V
   * - rD
     - 4.5 / 0.5, 20 kohm
     - 48 um2
     - 56.2 deg (ss_cold)
     - 65.9 dB
     - 11.4 / 12.7 uV; 534 nV/rtHz
     - 0.085 V

The first variant also ran integ_step at tt and ss_cold: integrator 1 settled in 86.5 and 147.7 ns,
against 131.3 and 187.0 ns for the present OTA. The speed and the gain are there in every variant. The
integrate-phase margins were 59 to 84 deg and the CM loops 80 to 90 deg.

What stops it
-------------

Three limits close in on the recycling mirror together, and no variant met all of them:

- The mirror's gate node is a pole inside the loop. At l = 2 um the mirrors' 36 um of gate give about
  0.37 pF against the diode's 120 uS, a pole near 50 MHz, while the hold phase (beta about 0.93) crosses
  over at 45 to 62 MHz, so the hold-phase margin fell to 44 deg, below the specification's 55 deg. The
  mirrors must be small (a few um2) to keep it above 60 deg.
- NMOS flicker noise of a small mirror is large, and the output mirror adds K times the input mirror's
  noise. With 4.5 by 1 um fingers the OTA's flicker density at 100 Hz rose from 405 to 1409 nV/rtHz and
  the in-band noise to 25.6 uV. Source degeneration on res_high_po (whose model carries no flicker noise)
  suppresses the mirrors' flicker by (1 + gm R)², and larger input halves lower the pair's part, but the
  best in-band noise that kept a bias point at every corner was 11.0 uV at tt and 11.7 uV at ss_hot
  (rB), against 9.7 and 10.6 uV now.
- Headroom of the input half b. The input common mode is VSSA, so the pair's common source sits one
  PMOS gate-source voltage above ground: 0.95 to 0.99 V at 85 °C. The recycling node sits at the mirror's Vgs plus the
  degeneration drop, which the small, fast mirrors make large (0.86 to 0.95 V at 85 °C). With 20 kohm
  the half b kept only 0.07 to 0.09 V (rC, rD), and with 40 kohm none (v6, whose OTA had no bias point at
  ss_hot). The degeneration is therefore held to about 0.1 V, where it no longer suppresses the flicker
  of a mirror small enough for the pole.

In short, a mirror fast enough for the hold-phase margin is too noisy, a quiet one is too slow, and
degeneration, which breaks that trade, has no room under an input pair whose common source is at 0.95 V.
The replica that sets VBCM also leaves its NMOS cascode with 0.05 V at ss_cold (rA: VBCM 0.30 V against
a replica folding node of 0.26 V), and the static CM error in ota_loop reached −7.7 and −8.0 mV in rC
and rD.

The folded cascode itself
-------------------------

With the top sources, the fixed sinks and both cascodes a quarter wider (five fingers where there were
four), so that the output branches carry 1.25 times their current at the same densities, integrator 1
settled on the schematic in 198.95 ns at ss_cold against 198.78 ns for the drawn sizes (``signoff sim
--schematic`` of integ_step on two working copies), and the gain over the swing fell from 64.1 to 62.8
dB at ss_hot. The step is therefore not held by the branch current that slews the output.

More transconductance from the same stage helps less at ss_cold than at tt. With the tail 1.25 and
1.5 times wider (10 and 12 fingers, the fixed sinks wider to match, the replica with them) integrator 1
settled on the schematic in 186.2 and 180.7 ns at ss_cold and 123.8 and 115.9 ns at tt, against 198.8
and 171.8 ns for the drawn sizes. The gain over the swing rose to 65.0 and 65.5 dB, the in-band noise
fell to 10.2 and 9.9 uV at ss_hot, and the margins stayed above 77 deg, but the supply current would rise
by about 16 and 32 uA at tt (164 uA now, target 200 uA), and the schematic's summing-node minimum moved
from −0.159 V to −0.154 and −0.169 V (row at −0.15 V). The slow corner keeps a part of the step that follows neither the branch current nor
the transconductance.

The error of integrator 1's output against its final value, read from the same schematic runs at
ss_cold (step.txt of integ_step, first long integrate phase, in percent of the 0.3 V step), shows where
the time goes:

.. list-table::
   :header-rows: 1

   * - time after p2 rises
     - 20 ns
     - 50 ns
     - 75 ns
     - 100 ns
     - 125 ns
     - 150 ns
     - 175 ns
     - 200 ns
   * - drawn sizes
     - −120.7
     - −109.7
     - −70.3
     - −26.9
     - −6.43
     - −1.46
     - −0.35
     - −0.098
   * - tail 1.5 times wider
     - −114.1
     - −88.2
     - −49.6
     - −17.7
     - −3.23
     - −0.57
     - −0.13
     - −0.047
   * - recycling stage (first variant)
     - −109.4
     - −67.2
     - −36.0
     - −6.76
     - −0.51
     - −0.092
     - −0.040
     - −0.022

The output first moves away from its target by about a fifth of the step while the sampled charge
enters, then returns from −110 to −27 % between 50 and 100 ns and ends in an exponential tail of about
17 ns (drawn sizes), 13 ns (wider tail) and 10 ns (recycling stage). The return is slower than
the branch current alone would slew an output with 1 pF or so on it, and 1.25 times the branch current
did not change it. With the DAC limiters doubled (ten NMOS and sixteen PMOS units a
side, ``signoff sim --schematic`` of integ_step at ss_cold and ff_hot), the plate moved faster, the first
excursion grew to 150 % of the step, the summing node fell to −0.25 V at both corners against the
−0.15 V row, and integrator 1 settled in 185.0 ns at ss_cold, so the limiters are not what holds the
step either.

A hand run of the same schematic deck at ss_cold with signoff's netlist and spice initialisation,
probing the summing nodes, the plates and the OTA's common source, shows what holds it. The plates
take 75 to 125 ns to finish their 0.6 V steps (the one driven up through the PMOS limiter is the
slower), and while they move the OTA's differential input reaches −134 mV at 30 ns, −167 mV at 50 ns
and is still −85 mV at 90 ns. The input pair is driven well beyond its linear range for most of the
return, so the output slews on the tail current, which in a folded cascode bounds the output current a
side to half the tail's however large the branches are. A wider tail shortens only that part of the
step, and the recycling stage,
whose mirror sinks up to 5I, is fast for the same reason. In a folded cascode the output a side can source at most its top
source's current and sink at most its sink's current less that, so the slew is bounded by the tail,
the top sources and the sinks together. A diagnostic run that switched on a second tail and a second
fixed sink a side for the first 62 ns of each integrate phase, timed by the testbench's own sources
and not by the clock generator, settled in 213.7 ns at ss_cold against 198.8 ns: with the top sources
unchanged, the output still sourced only I, and the switching added its own disturbance. A stage that
raises its tail and its top sources together while the input is overdriven (adaptive biasing with a
class-AB top) would attack this part directly.

The plan's review (design review, G1 to G7) reached the same limits on a straw man built to the plan's
numbers, and split the output flicker of that version: the mirror inputs 63 %, the mirror outputs 21 %,
the input halves b 13 %. It also showed that the plan's slew figures are wrong (fully steered, half a
cuts off and the mirror sinks 6I, so the slew is 5I sinking against I sourcing) and that the replica
needs its output held at VCM.

Outcome
-------

The recycling folded cascode is not drawn. The drawn folded cascode stays, and the rows that it misses
(settle_int1_target, charge_transfer_spread and the three crossing rows) stay in signoff/pending with
these attempts among their records. At ss_cold the step is held by the slew of the tail current
while the plates move, and only the recycling stage, which cannot be drawn here, came under 150 ns. An
input stage with adaptive biasing, whose tail and top-source currents rise with a large differential
input, keeps the folded cascode, its noise and its headroom at small signal and targets that slew. The
stage that was built raises the top sources alone, through a class-AB drive of their gates, and
integrator 1 then settled within 150 ns at every locked corner (note on the class-AB drive of the
OTA's top sources).
