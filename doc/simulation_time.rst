Simulation time of the long benches
===================================

The 256-clock benches (mod_dc and mod_dc_neg) simulate the whole modulator on transistors for 132 us
from reset, and the charge-transfer bench simulates integrator 1 with the clock generator, the bias and
the comparator for 6.14 us. Every cell is at schematic level except the OTA, which enters as the
project's own extraction. They are the longest runs of a sign-off, each on one ngspice thread, and the
budget is 8 minutes of CPU time a run at every corner.

Settings in use
---------------

.. list-table::
   :header-rows: 1

   * - bench
     - method
     - tolerances
     - linear solver
     - print step, stop, step ceiling
   * - mod_dc, mod_dc_neg
     - gear
     - trtol 3, other tolerances at ngspice's defaults
     - KLU
     - 0.1 ns, 132 us, 20 ns
   * - charge_transfer (in the model bench)
     - gear
     - reltol 1e-4, abstol 1e-14, vntol 1e-8, chgtol 1e-17
     - KLU
     - 0.1 ns, 6.14 us, 1 ns

Trapezoidal integration, and gear with trtol, vntol, abstol or chgtol loosened, make the StrongARM
decide wrongly (see the note on the integration method), so the method and the tolerances are not open
to trade for time. The default trtol of 7 did too, and device bypass moved the integrators' output
common mode (note on the conversion common mode), so the 256-clock runs no longer use either. The step ceiling of the 256-clock run is raised to 20 ns, because at the print step
the run takes several times as long.

Where the time goes
-------------------

At tt the 256-clock run takes 73,546 time points, of which 19,484 are rejected by the truncation-error
test, and 630,361 Newton iterations, 8.6 a point. About 200 points are accepted in each 500 ns clock
period, and three quarters of them fall within 15 ns after a clock edge, while the clock generator and
the switches that it drives change state in turn, at steps of 40 to 70 ps. Device evaluation takes three
quarters of the CPU time and the factorization 15 %.

In 12 us slices with parts of the modulator left out (bypass on, and 1 Tohm from every node to ground so
that no node floats), the bias and the clock generator alone take 4,521 of the 6,366 time points of the
whole modulator. The integrators raise the iterations per point from 4.4 to 7.4, and the comparator and
latch to 8.4. A chain of four inverters on the same models takes 3.2. The iteration limit itl4 changes
no count, even at 2.

The 8.7 us charge-transfer run accepted 126,000 time points, and 102,000 of its steps were shorter than
10 ps. About 3,400 points are spent on each clock edge, which the tight tolerances set.

The bit sequence under a change of settings
-------------------------------------------

The integrators are released 8 ns before the first rising edge of p1, so the first decision is taken
while integrator 2 is still at its reset level (-32 uV at tt), and numerical detail decides it. With the
Sparse 1.3 solver in place of KLU, at the same tolerances and method, the first bit at tt is 0 instead
of 1, and the sequence differs from there on. With reltol at 1e-4 the first bit is also 0, as the sign
of the input says. Both are 45 us runs (build/cpu/slice/d45_sparse and d45_tight).

When the first decision holds, any change in the time points still leaves differences of some microvolts
in the integrator states, and the integrators accumulate them. With device bypass the output of
integrator 1 is up to 1.1 mV away from the reference run within 78 clocks. At decision 79, integrator 2
sits at 7.5 mV in the reference and at -2.4 mV with bypass, and from there the sequences part. The count
of ones stays 185 of 256 in every 256-clock run at +0.45 full scale in this note.

An exact bit sequence is therefore kept only by settings that leave every time point and iterate as they
are. The stop time is one, because a run stopped at 12 us has the same points and values as the 132 us
run up to its end, but the last decision is strobed at 130.24 us, so only about 1 us can go.

Attempts
--------

CPU time is the user time of ``signoff sim``, parsing and post-processing included (about 4 s), or of
ngspice for the slices. The slices are direct ngspice runs of the bench's netlist with the stop time at
12 us. Time points and iterations come from ``rusage all``. The machine was shared, and the same netlist
took 786 s and 831 s of transient analysis at tt in two runs, so CPU times differ by several percent
between runs. The run folders are under build/runs, and the slices under build/cpu/slice.

.. list-table:: 256-clock run, whole run
   :header-rows: 1

   * - settings
     - corner
     - CPU
     - time points
     - iterations
     - ones
     - bit sequence
     - run folder
   * - as in use
     - tt
     - 782 s
     - 73,546
     - 630,361
     - 185
     - reference
     - cpu_base_tt
   * - as in use
     - ss_cold
     - 713 s
     - not counted
     - not counted
     - 185
     - reference
     - cpu_base_ss_cold
   * - as in use
     - ss_hot
     - 798 s
     - not counted
     - not counted
     - 185
     - reference
     - cpu_base_ss_hot
   * - as in use
     - ff_hot
     - 655 s
     - not counted
     - not counted
     - 185
     - reference
     - cpu_base_ff_hot
   * - as in use, mod_dc_neg
     - tt
     - 788 s
     - not counted
     - not counted
     - 71
     - reference
     - cpu_base_neg_tt
   * - bypass=1
     - tt
     - 531 s
     - 73,917
     - 633,202
     - 185
     - differs from decision 79
     - cpu_byp_tt
   * - bypass=1
     - ss_cold
     - 502 s
     - 69,447
     - 579,395
     - 185
     - differs from decision 0
     - cpu_byp_ss_cold
   * - bypass=1
     - ss_hot
     - 501 s
     - 68,567
     - 603,860
     - 185
     - differs from decision 23
     - cpu_byp_ss_hot
   * - bypass=1
     - ff_hot
     - 469 s
     - 71,393
     - 514,851
     - 185
     - differs from decision 83
     - cpu_byp_ff_hot
   * - bypass=1, step ceiling 100 ns, print step 1 ns, stop 131 us
     - tt
     - 494 s
     - 70,261
     - 626,308
     - 185
     - differs from decision 0
     - cpu_all_tt

The time points and iterations of the tt reference come from a rerun of the same netlist with ``rusage
all`` (build/cpu/slice/pf_base), which gave the same bits.

.. list-table:: 256-clock run, 12 us slice at tt
   :header-rows: 1

   * - settings
     - CPU
     - time points
     - iterations
     - first decisions
   * - as in use
     - 68 s
     - 6,340
     - 52,168
     - reference
   * - bypass=1
     - 44 s
     - 6,462
     - 54,280
     - equal
   * - bypass=1, itl4=5 (and itl4=2 on a 3 us slice)
     - 43 s
     - 6,462
     - 54,280
     - equal, itl4 changes no count
   * - bypass=1, print step 1 ns
     - 49 s
     - 6,406
     - 53,759
     - equal
   * - bypass=1, step ceiling 50 ns
     - 45 s
     - 6,248
     - 52,702
     - first decision differs
   * - bypass=1, step ceiling 100 ns
     - 46 s
     - 6,153
     - 52,590
     - first decision differs

.. list-table:: charge-transfer run
   :header-rows: 1

   * - settings
     - corner
     - CPU
     - time points
     - charge_error_spread_pct, charge_error_max_pct, charge_gain, charge_null_error_pct
     - run folder
   * - as in use
     - tt
     - 1001 s
     - not counted
     - 0.0533404, 0.0362243, 0.999627, 0.0099963
     - cpu_base_ct_tt
   * - as in use
     - ss_cold
     - 1012 s
     - not counted
     - 0.0339322, 0.0210188, 0.999448, 0.00718455
     - cpu_base_ct_ss_cold
   * - as in use
     - ss_hot
     - 967 s
     - not counted
     - 0.0386419, 0.0240693, 0.999365, 0.00672645
     - cpu_base_ct_ss_hot
   * - as in use
     - ff_hot
     - 918 s
     - not counted
     - 0.0780329, 0.0513619, 0.999591, 0.0143403
     - cpu_base_ct_ff_hot
   * - klu
     - tt
     - 647 s
     - 164,104
     - 0.0533399, 0.0362243, 0.999627, 0.00999586
     - cpu_ct_klu_tt
   * - klu
     - ss_cold
     - 701 s
     - 156,428
     - 0.0339309, 0.0210176, 0.999448, 0.00718493
     - cpu_ct_klu_ss_cold
   * - klu
     - ss_hot
     - 700 s
     - 168,231
     - 0.0386424, 0.0240704, 0.999365, 0.00672651
     - cpu_ct_klu_ss_hot
   * - klu
     - ff_hot
     - 670 s
     - 162,922
     - 0.0780333, 0.0513619, 0.999591, 0.0143403
     - cpu_ct_klu_ff_hot
   * - klu, bypass=1
     - tt
     - 578 s
     - 174,163
     - 0.0480246, 0.0319322, 0.999658, 0.010085
     - cpu_ct_klu_bypass_tt

Result
------

No attempt reaches 8 minutes with the bit sequence kept. Device bypass is the largest gain on the
256-clock run (469 to 531 s against 655 to 798 s). It keeps the count of ones at every corner and moves
the supply current at tt from 164.009 to 164.041 uA, but it changes the sequence at every corner, as any
setting that moves a time point can. With a 100 ns step ceiling, a 1 ns print step and the stop at 131
us as well, the run at tt takes 494 s and was not repeated at the other corners. The bypass attempt was
not run on mod_dc_neg.

On the charge-transfer run, KLU takes 647 to 701 s against 918 to 1012 s. It moves the figures in their
fifth and sixth significant digits (the spread at tt by 5e-7 %). Bypass moves the spread at tt by
0.005 %, half the limit, and does not suit this bench at any budget. The points spent on the clock edges
come from the tolerances that the figure needs, so the run stays above 8 minutes with either solver.

The rows of the 256-clock runs judge the count of ones, which no attempt moved, and the exact sequence
is decided by numerical detail from the first decision on. The 256-clock benches therefore run with
device bypass, and the charge-transfer run with KLU, whose change lies far below the figure's limit.
Both stay above 8 minutes at some corner, and the 256-clock run's budget stays open in signoff/pending
with these figures.

Bypass was first set in the rig that the wake bench shares with the 256-clock benches. In the
clean-clone CI run of commit 36effc6 the static common-mode error after wake at ff_hot came to 4.65 mV
(integrator 1) and 4.62 mV (integrator 2) against 2.4 and 2.1 mV without bypass, and a second clean
clone of the same circuits gave 5.69 mV for integrator 2, past the 5 mV row. The second clone's
extraction lists the OTA's capacitors in another order, which moves the figures by that much once
bypass skips the slow common-mode settling. Bypass is now set only for the 256-clock benches, and the
wake bench runs without it: 3.18 and 2.85 mV at ff_hot and 2.67 and 2.38 mV at tt (signoff sim of
wake on the working tree after commit b54bc11). In the same CI run, with the larger comparator pair of the first attempt in the note
on the comparator offset as well, the count of ones was 184 at ss_hot and 186 at ff_hot, against 185
at tt and ss_cold. That pair was taken back, and the figures in this paragraph were all run with it.

The wake bench now runs with trtol=1 (note on the wake step control). mod_dc at tt with trtol=1 took
698 s of transient analysis against about 470 to 530 s with the default, with other runs
beside it (``signoff sim`` of mod_dc at tt on a working copy of commit f1cf6e9 with trtol=1 in the rig),
and gave the same 185 ones. The 256-clock benches keep the default trtol for that reason.

Charge-transfer run with fewer steps
------------------------------------

The charge-transfer deck now measures seven integrate phases from the release on, where it had twelve
and discarded the first two. The input steps through 0, 0, 1, -1, -0.5, 0.5 and -1 of full scale with
the bit alternating 0, 1, which keeps the steps of 0.3, 0.15 and 0.075 V of both signs and the null step
with bit 0, and drops the steps of 0.225 V and the null step with bit 1. The run stops at 6.14 us. The
kept steps carry the extremes of the spread at tt (-0.15 V and +0.075 V) and at ss_hot (+0.3 V and
-0.075 V), and each of them follows the same bit as in the 8.7 us run (note on the first charge step).
Fitted to the 8.7 us run's own steps, the set without 0.225 V moved the fit by 0.8 ppm at tt and 4.6
ppm at ss_hot over the input range, and a set without any other pair moved it by 9 to 79 ppm.

The runs below are hand runs of the deck with signoff's header, netlist and spice initialisation on one
thread, except the three marked as the charge-transfer part of ``signoff sim`` of model, whose wall
clock comes from the files of the run. The fit column gives the largest difference from the 8.7 us run's
fit between -0.3 and +0.3 V. Run folders are under build/runs/charge.

.. list-table:: charge-transfer run
   :header-rows: 1

   * - deck
     - corner
     - CPU
     - time points
     - charge_error_spread_pct, charge_error_max_pct, charge_gain, charge_null_error_pct
     - fit
     - run folder
   * - 8.7 us, ``signoff sim`` of model
     - tt
     - 682 s (wall clock)
     - 126,215
     - 0.0117529, 0.00608498, 0.999648, 0.00133502
     - reference
     - base_tt
   * - 8.7 us
     - ss_hot
     - 679 s
     - 128,149
     - 0.0227288, 0.0118539, 0.99938, 0.000955786
     - reference
     - hand/base_ss_hot
   * - 6.14 us, in use
     - tt
     - 454 s
     - 87,031
     - 0.0115672, 0.00580848, 0.99965, 0.00132976
     - 1.1 ppm
     - r4/s7b_fine_tt
   * - 6.14 us, in use
     - ss_hot
     - 462 s
     - 87,536
     - 0.0222959, 0.0116065, 0.999389, 0.000871522
     - 4.8 ppm
     - r4/s7b_fine_ss_hot
   * - 6.14 us, in use, ``signoff sim`` of model
     - tt
     - 518 s (wall clock)
     - not counted
     - 0.0115671, 0.005807, 0.99965, 0.0013297
     - not compared
     - new_tt
   * - 6.14 us, in use, ``signoff sim`` of model
     - ss_hot
     - 528 s (wall clock)
     - not counted
     - 0.0222958, 0.011607, 0.99939, 0.0008715
     - not compared
     - new_ss_hot
   * - bit 0 in the hold, stop 6.2 us
     - tt
     - 482 s
     - 86,726
     - 0.0116865, 0.00625296, 0.999646, 0.00133168
     - 6.6 ppm
     - r1/s7f_tt
   * - bit 0 in the hold, stop 6.2 us
     - ss_hot
     - 465 s
     - 87,950
     - 0.0227294, 0.0117013, 0.999381, 0.000946315
     - 11.6 ppm
     - r1/s7f_ss_hot
   * - print step 1 ns, step ceiling 10 ns, stop 6.13 us
     - tt
     - 481 s
     - 82,219
     - 0.0115626, 0.00581225, 0.999651, 0.00132724
     - not compared
     - r3/s7b_tt
   * - print step 1 ns, step ceiling 10 ns, stop 6.13 us
     - ss_hot
     - 486 s
     - 83,045
     - 0.022189, 0.0115577, 0.99939, 0.000868828
     - not compared
     - r3/s7b_ss_hot

The coarser print step and step ceiling saved 5 % of the time points and moved the steps by up to
0.6 ppm at tt and 2.3 ppm at ss_hot, where the spread then lay 0.00054 % below the 8.7 us run's,
against 0.00043 % with the finer settings. The deck keeps 0.1 ns and 1 ns. The CPU times of the hand
runs vary by several percent with the load of the shared machine, so the coarse runs took longer
although they had fewer points.

The model's SNDR was compared on the block results of the 8.7 us tt run, with only the charge table
changed and the model code of the working tree: 86.62 dB with the 8.7 us run's fit and 86.59 dB with
the new one. A change of 1e-7 in the fit's constant term alone moves it by up to 0.17 dB. ``signoff
sim`` of model with the new deck printed 86.58 dB at tt and 85.65 dB at ss_hot (the 8.7 us run at tt
had printed 86.80 dB with the model code of that time). The settling-alone SNDR (sndr_settling_db) does
not compare fits, because it jumps between about 93.6 and 100.6 dB for changes of 1e-9 in the fit's
linear term. With the new fit it gave 93.6 dB in the comparison above and 100.41 dB in ``signoff sim``,
where integrator 2's step error came out at -1.784 ppm against -1.793 ppm.

The run takes 454 to 462 s of CPU time at tt and ss_hot in hand runs, a third less than the 679 s of the
8.7 us run at ss_hot, and 518 to 528 s of wall clock under ``signoff sim`` against 682 s. That is not
the 250 s that CI needs. The wake takes most of what is left. Up to the first integrate phase the deck
spends 34,386 of its 87,031 time points at tt, because the wake counter needs five clock rises after pd
falls and the phases already run for the last three of them, and every clock edge costs about 3,500
points at the deck's tolerances. Each measured clock adds about 7,500 points. At about 5.2 ms a point,
250 s holds about 48,000 points, which is the wake and two measured clocks, too few for a second-order
fit over both signs and both bits. A shorter wake would need a change outside this deck's stimulus (for
example a start from a saved state after the hold), which was not tried.

Without bypass, at trtol 3
--------------------------

mod_dc now prints, beside the count of ones, the decisions whose bit differs from the sign of integrator
2's held output by more than 1 mV, and both integrators' output common mode at the phase ends. Those
figures showed what the count of ones had hidden. With device bypass and the default trtol, ``signoff
sim`` of mod_dc made 18 wrong decisions at ss_cold and 5 each at ss_hot and ff_hot, with inputs of up to
82 mV. Without bypass the default trtol still made 21 at ss_cold, with inputs of up to 89 mV, and the
first of them (decision 2, at -41 mV) came out right in a 6.5 us cut of the same deck with trtol 1, trtol
2, reltol 1e-4, reltol 1e-5 or chgtol 1e-15, each of which cost 1.4 to 3.2 times the default's time.
The count of ones stayed 185 in every run but one (186 at ss_cold without bypass), because the loop shapes a wrong decision like any other
quantisation error.

.. list-table:: 256-clock run of mod_dc, four corners at a time, transient analysis on one thread
   :header-rows: 1

   * - settings
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - wrong decisions
     - run folder
   * - bypass, trtol 7
     - 553 s
     - 508 s
     - 520 s
     - 468 s
     - 0, 18, 5, 5
     - cmd4
   * - no bypass, trtol 7
     - 806 s
     - 753 s
     - 744 s
     - 660 s
     - 1, 21, 4, 2
     - nobyp
   * - no bypass, trtol 1
     - 991 s
     - 1094 s
     - 1029 s
     - 982 s
     - 0 at every corner
     - trtol1
   * - no bypass, trtol 3 (in use)
     - 913 s
     - 937 s
     - 873 s
     - 888 s
     - 0 at every corner
     - trtol3

The runs with trtol 3 and trtol 1 decide the same bits for the first 181, 185, 213 and 101 clocks at
tt, ss_cold, ss_hot and ff_hot, where the small differences in the states part them. Run folders are
under build/runs/me.

CPU time of a CI run
--------------------

The clean-clone CI run of commit bdde906 took 1646 s of wall time and 192.5 minutes of CPU on 8 cores,
against 30 minutes and 180 minutes. Summed over the run folders of that run (the time between each
folder's first and last file, with eight runs at a time), mod_dc took 67.0 minutes over four corners,
the model bench 44.7, offset 16.9, mod_dc_neg 15.7, vddd_off 10.9, comparator_offset 10.3, wake 8.3
and every other bench under 4. The following changes came after it, each checked against that run or
against the deck before it:

.. list-table::
   :header-rows: 1

   * - change
     - check
     - time
   * - charge-transfer run at reltol 1e-4 in place of 1e-5, other tolerances unchanged
     - hand runs at tt and ss_hot (build/runs/me/ct_*): spread 0.0115575 against 0.0115672 % and
       0.0223022 against 0.0222959 %, fit within 0.04 ppm over -0.3 to +0.3 V, the same bits
     - 213 s against 454 to 462 s
   * - comparator offset bench: coarse ramp over +-60 mV and fine ramp over +-4 mV, on the same input
       steps as before
     - six samples at tt (co_short2) gave the same offsets within 0.1 uV
     - about a third less a sample
   * - vddd_off in 14 us with windows of four clock periods, where it took 19.5 us with eight
     - all four corners (tm_vddd): every row met, power-down current change 0.004 to 0.087 %
     - 130 s at tt against about 160 s
   * - the model's integrator update in plain Python floats, with np.interp's and np.polyval's
       arithmetic
     - the same bits and states over 2^17 clocks with noise, leakage and a step-error polynomial
     - 1.4 s against 6.4 s a run of 2^17 clocks

With these changes the clean-clone CI run of commit ae4aa34 took 1371 s of wall time and 161.2 minutes
of CPU on 8 cores.

The CI run of commit 64f81eb, with the decimator, the calibration, the larger flow and the offset bench
at trtol 1, took 1689 s of wall time and 201.8 minutes of CPU on an otherwise idle machine. Its
256-clock runs took 1032 to 1103 s each, against 861 to 959 s for the same deck in the run of commit
ae4aa34, so that run's machine was about 15 % faster. The budget is over by 22 minutes and stands in
signoff/pending. What is left to take: the offset bench's 30 samples (25 minutes), vddd_off at trtol 1
and reltol 1e-4 (12 minutes), and the wake bench (11 minutes).

Within the budget
-----------------

The changes below came after the CI run of commit b858ccf (1545 s and 184.1 minutes of CPU). Each was
checked by ``signoff sim`` on a working copy that held it, or by hand runs of the bench's deck with
signoff's header, netlist and spice initialisation, several at a time on 8 cores. The run folders are
under build/runs of those copies.

.. list-table::
   :header-rows: 1

   * - change
     - check
     - time
   * - 256-clock runs with device bypass at reltol 1e-4 and trtol 30, where they ran without bypass at
       trtol 3
     - all four corners (byp2): no wrong decision, 185 ones, the first model difference at the same
       clocks, common-mode errors within 0.6 mV (note on the conversion common mode)
     - 713 to 765 s of transient analysis, four runs at a time, against 873 to 937 s in the trtol 3
       runs above
   * - charge-transfer run at reltol 2e-4, abstol 1e-13, vntol 1e-7 and chgtol 1e-16, where it had
       reltol 1e-4 and each absolute tolerance a decade tighter
     - hand runs at tt and ss_hot (ct/ref_*, ct/absrel2_*): spread 0.0115575 against 0.011558 % and
       0.0223055 against 0.0223007 %, fit within 0.08 ppm over -0.3 to +0.3 V
     - 167 to 175 s against 272 to 276 s, six runs at a time
   * - comparator offset bench at reltol 1e-4 with KLU, where it had reltol 1e-5 with the sparse solver
     - four samples at tt (co): offsets within 6 uV
     - 9 to 11 s a sample against 16 to 18 s
   * - integrator step bench with KLU
     - all four corners (klu, klu3): settling times within 1 ns of the clean-clone CI run of commit
       64f81eb (186.19 against 186.2 ns at ss_cold)
     - 51 s against 62 s at tt
   * - vddd_off with PD falling at 8.5 us and the run stopping at 11.5 us
     - hand run at tt (vd/short): the same figures (note on the vddd_off step control)
     - 147 s against 218 s at tt

Attempts that were not taken:

- Bypass in the wake bench (reltol 1e-4, trtol 10) moved integrator 1's static common-mode error at tt
  from 2.03 to 0.74 mV (note on the conversion common mode).
- Bypass in vddd_off, on top of its trtol 1 and reltol 1e-4, took a third off the run and gave power-down
  current changes of 0.055 % at tt and 0.646 % at ss_cold (vb), against 0.046 % and 0.650 % without it
  in the CI run of commit 1d9fba7. It was not taken, because the budget was met without it.
- Bypass in the offset bench (reltol 1e-4, trtol 10) took a third off each sample but moved the offsets
  of four samples by 4 to 10 uV, all in one direction (ob against ofs_ref).
- A step ceiling of 20 ns in the offset bench in place of 5 ns moved the offsets by up to 1.4 uV and
  took no time off (ofs).
- The charge-transfer run with abstol, vntol and chgtol at 1e-12, 1e-6 and 1e-15 took half the time but
  moved the fit by up to 0.22 ppm (ct/abs2_*).
- In 12 us slices of the 256-clock run, rshunt of 1e13 ohm changed the counts of time points and
  iterations by less than 1 % and took longer, and the newtrunc option changed neither (sl). An ``option trtol=1`` between ``stop when`` and ``resume`` left the
  running analysis at the deck's trtol.
- The wake bench's power-down current at ff_hot still moves between 5 and 20 us (0.71, 0.34 and 0.31 uA
  averaged over 5 to 9.5, 10 to 19.5 and 15 to 19.5 us), so its 20 us in power-down stay.
- The OTA's DC sweep in model_ota takes about 15 s of its 23 s, because ngspice falls back to gmin
  stepping at every sweep point, at the deck's tolerances and at the defaults, with the servo's gain at
  50, 5 or 1 and with the bias replaced by sources. It was left as it is.

With these changes the clean-clone CI run of commit 1d9fba7 took 1321 s of wall time and 153.6 minutes
of CPU on 8 cores with nothing else running. Summed over its run folders, mod_dc took 53.4 minutes at
four corners, offset 24.8, the model bench 16.5, mod_dc_neg 13.3, wake 9.4, vddd_off 8.3, the flow 4.7,
comparator_offset 4.6 and every other bench under 3.2. Its 256-clock runs took 721 to 797 s of transient
analysis each.
A second clean-clone run, of commit 9862001 (documents only since), took 1223 s and 140.3 minutes of CPU.

With the class-AB top drive in both integrators (commit 1ba713c) the clean-clone CI run took 1462 s of
wall time and 152.7 minutes of CPU. Summed over its run folders, mod_dc took 48.7 minutes at four
corners, offset 26.4, the model bench 15.5, the planted fault topdrive_crossed 11.9 (integ_step at four
corners), mod_dc_neg 11.5, vddd_off 9.3, wake 7.2 and every other bench under 5.3. Its 256-clock runs
took 651 to 700 s of transient analysis each.
