Attempts on the crossing misses
===============================

Two rows miss at crossing corners (note on crossings): the OTA gain over the +-0.23 V swing at
ff_hot_low (57.2 dB against 60 dB) and integrator 1 settling at ss_cold_high (205 ns against 200
ns). The attempts below keep the drawn OTA and its extraction as they are and change only the bias
core or the DAC limiters of integrator 1.

Every figure comes from ``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNERS`` (the
locked corners also through signoff/azuregauge.toml) on a working copy that held the variant, with
the OTA simulated from its extracted layout. The run folders named below are under build/runs of
that copy. None of the attempts is in the netlist.

Gain over the swing
-------------------

At ff_hot_low the high output (1.13 V) leaves 0.29 V across the top source against a vdsat of 0.27 V
and 0.20 V across the PMOS cascode against 0.16 V. Their output conductance is 0.6 uS, about twice
that of the low side, where the NMOS cascode has 0.21 V against 0.16 V and the sinks 0.46 V against
0.32 V. In a deck of that corner with the gain servo alone, vbpc and vbnc were replaced by the
bias's own voltage plus a fixed offset (direct ngspice runs, not through signoff). Moving vbpc by
-100, -50, +50 or +100 mV gave 54.4, 56.2, 55.9 and 54.5 dB against 56.9 dB unchanged, and vbnc at
-50 mV gave 57.1 dB. The drawn vbpc is already at its best, so the cascode biases cannot recover 3
dB. A longer core resistor (40, 44 and 48 um of res_high_po) gave 59.4, 61.1 and 62.2 dB, so the
ff_hot_low current must fall by about 15 %. The same cut at every corner would slow integrator 1 at
ss_cold (186 ns against 200 ns), so gain attempts 2 and 3 narrow the spread of the current instead.

Settling of integrator 1
------------------------

Settling attempt 1 lowers the NMOS limit. Settling attempts 2 and 3 raise the OTA current at ss and
low temperature with a diffusion resistor in the bias core, as the gain attempts do.

Core current
------------

The core resistor of gain attempts 2 and 3 and settling attempts 2 and 3 is partly or wholly
res_generic_nd, 0.42 um wide. In the PDK model its width shrinks with the active CD of the
transistor corner, so its resistance is about 12 % higher at ff and 10 % lower at ss, and its
temperature coefficient (1.42e-3 /K) is about three times that of the res_high_po body. The table
gives the current of one core branch from an operating point of the bias alone. The corner
ss_lowrc_hot_low is ss at 1.62 V and 85 C with low passives.

.. list-table::
   :header-rows: 1

   * - core resistor
     - tt
     - ff_hot_low
     - ss_cold_high
     - ss_hot
     - ss_lowrc_hot_low
   * - res_high_po 36 um (netlist)
     - 3.99 uA
     - 5.16 uA
     - 3.03 uA
     - 3.93 uA
     - 5.29 uA
   * - res_generic_nd 44 um
     - 3.98 uA
     - 4.20 uA
     - 3.70 uA
     - 4.23 uA
     - not run
   * - res_generic_nd 30 um and res_high_po 14 um
     - 3.65 uA
     - 4.13 uA
     - 3.12 uA
     - 3.77 uA
     - 4.79 uA
   * - res_generic_nd 46 um
     - 3.81 uA
     - 4.01 uA
     - 3.53 uA
     - 4.04 uA
     - 4.97 uA

Attempts
--------

Figures are given as tt, ss_cold, ss_hot, ff_hot unless a corner is named. Every phase-margin,
tail-headroom, summing-node, top-plate, bias_start and wake row was met in every run listed, except
the first bias_start run of gain 3 (below).

.. list-table::
   :header-rows: 1
   :widths: 8 24 20 30 18

   * - attempt
     - change
     - failing crossing
     - other corners
     - run folders
   * - none
     - netlist as it stands
     - gain 57.21 dB at ff_hot_low, settle_int1 205.1 ns at ss_cold_high
     - gain 67.66, 65.75, 60.79, 62.28 dB and 53.83 dB at ss_lowrc_hot_low;
       settle_int1 131.6, 186.3, 165.4, 100.4 ns; settle_int2 at most 105.5 ns; bias_settle
       1.06, 1.34, 1.31, 0.93 us; bias supply 31.7 uA at tt; wake at most 2.12 us, static CM error at
       most 3.49 mV
     - cross_base_gain, cross_base_settle, cross_base_loop, cross_base_xloop, cross_base_integ,
       cross_base_bias, cross_base_wake
   * - gain 1
     - vbnc diode 0.6 um wide in place of 0.45 um
     - 56.78 dB
     - not run
     - cross_g1
   * - gain 2, settling 2
     - core resistor res_generic_nd, w = 0.42 um, l = 44 um
     - 61.57 dB at ff_hot_low, 191.7 ns at ss_cold_high
     - gain 67.66, 65.49, 59.36 (missed), 66.57 dB
     - cross_g2, cross_g2_settle, cross_g2_loop
   * - gain 3
     - core resistor res_generic_nd 30 um at the core source in series with res_high_po 14 um to
       VSSA
     - 61.80 dB
     - gain 67.81, 65.74, 61.48, 66.74 dB; settle_int1 139.5, 184.0, 172.4, 116.0 ns and 203.1 ns
       at ss_cold_high; settle_int2 at most 109.1 ns; bias_settle 1.10, 1.33, 1.33, 1.03 us; bias
       supply 29.0 uA at tt; wake at most 1.87 us, static CM error at most 2.99 mV; crossings:
       gain 56.38 dB at ss_lowrc_hot_low, at least 64.05 dB elsewhere, settle_int1 179.0 ns at
       ff_highrc_hot_low
     - cross_g3, cross_g3_loop, cross_g3_integ, cross_g3_settle, cross_g3_bias, cross_g3b_bias,
       cross_g3b_loop, cross_g3b_integ, cross_g3b_bias4, cross_g3b_wake, cross_g3b_xloop,
       cross_g3b_xinteg
   * - settling 1
     - NMOS limiter of four units in place of five (1.0 of the top-source current)
     - 203.1 ns, summing node of integrator 1 at -0.082 V
     - not run
     - cross_s1
   * - settling 3
     - core resistor res_generic_nd, w = 0.42 um, l = 46 um
     - 195.2 ns at ss_cold_high, 62.21 dB at ff_hot_low
     - gain 67.75, 65.60, 60.29, 67.01 dB; settle_int1 134.9, 173.6, 165.4, 118.6 ns; settle_int2
       at most 104.8 ns; bias_settle 1.08, 1.26, 1.30, 1.04 us; bias supply 30.2 uA at tt; wake at
       most 1.87 us, static CM error at most 2.88 mV; crossings: gain 55.44 dB at
       ss_lowrc_hot_low, at least 64.05 dB elsewhere, settle_int1 179.3 ns at ff_highrc_hot_low
     - cross_s3_settle, cross_s3_loop, cross_s3_integ, cross_s3_bias, cross_s3_wake, cross_s3_xloop,
       cross_s3_xinteg

The crossing runs of gain 3 and settling 3 cover ota_loop at ss_cold_high, ff_cold_high,
ss_lowrc_cold_low, ff_highrc_hot_low and ss_lowrc_hot_low, and integ_step at ff_hot_low,
ff_cold_high, ss_lowrc_cold_low and ff_highrc_hot_low. The netlist was run at ss_lowrc_hot_low with
ota_loop only.

Gain 3 was first run with the res_high_po at the core source. Its bias_start transient at ff_hot
stopped at the power-down step (110 us) with a time step too small at the node inside the
res_high_po. With the res_generic_nd at the core source the run completed, and every other figure of
the two orders agrees within 2.5 ns and 0.01 dB.

Findings
--------

The limiter is not what slows integrator 1 at ss_cold_high. With four units its summing node stays
at -0.082 V, as at ss_cold, and the settling time moves by only 2 ns. The OTA current sets it, and
3.5 uA a core branch at ss_cold_high (settling 3) brings it to 195 ns.

The gain is set by the current at 85 C, 1.62 V and low resistors at either process, not by the
cascode biases. The corner ss_lowrc_hot_low is not among the crossings that run ota_loop, and there
the netlist gives 53.8 dB, below its ff_hot_low figure. The diffusion resistor cuts the hot current
more at ff than at ss, so it meets ff_hot_low and raises the ss corner only to 55.4 to 56.4 dB. Each
resistor computed at that corner leaves it and ss_cold_high 1.4 times apart in current or more,
while about 1.25 would be needed to meet the gain there and the 200 ns settling at ss_cold_high
together (interpolated from the figures above).

Gain 3 and settling 3 meet their own crossing rows, and every row that the netlist meets at the
locked corners and at the crossings run stays met. Settling 3 meets both crossing rows with one
change. Both slow integrator 1 at tt and ff_hot by 3 to 18 ns and at ff_highrc_hot_low from 159.5 to
179 ns, gain 3 also at ss_hot (165.4 to 172.4 ns), and settling 3 takes 0.5 dB of the ss_hot gain
margin. Their figures rely on the PDK model's tie between the diffusion resistor's width and the
transistor corner, and the resistor's mismatch and junction leakage were checked by no bench beyond
those above. Neither closes the gain row at every crossing.

Neither gain 3 nor settling 3 is taken into the netlist. Their resistor, res_generic_nd, is not among
the devices that the specification allows for the circuits (nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po), and neither closes the gain row at ss_lowrc_hot_low. Both crossing rows and the gain at
ss_lowrc_hot_low therefore stay in signoff/pending with the figures of the netlist, and
`make crossings` now runs ota_loop at ss_lowrc_hot_low as well.

With the class-AB top drive
---------------------------

The top drive (note on the class-AB drive of the OTA's top sources) brought integrator 1 at
ss_cold_high to 166.1 ns, within the 200 ns row, and left the DC gain as it was (57.2 and 53.8 dB at
ff_hot_low and ss_lowrc_hot_low in ``make crossings``). One further gain attempt kept the drive and
lengthened both cascode pairs to l = 1 um at the same W/L (PMOS w = 28, NMOS w = 8), on the schematic
(``signoff sim --schematic`` of ota_loop on two working copies, the bias replica unchanged). The gain
over the swing moved from 58.2 to 60.3 dB at ff_hot_low, from 55.3 to 55.0 dB at ss_lowrc_hot_low and
from 64.1 to 64.5 dB at ss_hot, and the lowest margin fell from 85.3 to 83.7 deg. It does not close the
ss_lowrc_hot_low row, where the high output leaves the top sources and the PMOS cascodes too little
room, so it is not in the netlist.
