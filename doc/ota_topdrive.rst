Class-AB drive of the OTA's top sources
=======================================

Both integrators use the folded cascode of circuits/ota.sp: a PMOS input pair whose common mode sits at
VSSA, NMOS folding sinks split into a fixed half on vbn and a half on the CMFB's vcmfb, NMOS and PMOS
cascodes, and two PMOS top sources. The top sources no longer share the tail's vbp. Each takes its gate
from a port (vbtp on the outp side, vbtn on the outn side), and the top drive (circuits/topdrive.sp), one
per integrator beside the CMFB, sets those gates.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - xcbp, xcbn
     - MIM 17.2 by 17.2 um, 0.6 pF
     - couple the OTA's inn input to vbtp and its inp input to vbtn
   * - xlinediode
     - PMOS w = 8, l = 2 um, two fingers
     - the refresh line vbt, a copy of vbp at top-source density
   * - xlinesink
     - NMOS w = 7.2, l = 8 um, two fingers on vbn
     - half a top source's current (8 uA at tt)
   * - xrnp, xrnn
     - NMOS w = 1, l = 0.15 um
     - refresh the gates from vbt while c1 is high

The clock generator drives c1 high in the hold phase (p1), through the wake's reset hold (where c1 is p1
or p2) and in power-down. The gates therefore sit on vbt, which equals vbp, whenever the integrators
hold, and float only in the integrate phase (p2) and the non-overlap gaps. While they float
they follow the opposite-going input through the capacitive divider of cb and the top source's gate,
so about three quarters of each input step reaches them. When inp falls, which drives outn up through
the pair, the outn top source's gate falls and its current rises, and the outp top source's gate rises
and its current falls, which lets outp sink more. The output current a side is then no longer held to
one branch current, and the transconductance in the integrate phase rises by about a third without any
added quiescent current. The bias replica that sets VBCM needs no change, because the top gates sit on
a copy of vbp in every hold phase.

The refresh line is the drive's own, not the bias core's vbp. In power-down the gates follow the line
towards VDDA while the summing nodes sit at VSSA, so at wake the four coupling capacitors must lose about
3 pC. Taken from vbp, that charge held the bias 0.5 us past its 1.5 us settling row, and each refresh
kicked vbp by several millivolts (design review, T1 and T3). The line's sink moves both gates of its
drive within about 0.3 us and costs 8 uA a drive at tt. Its noise and its mismatch against vbp reach
both gates of a drive alike, so they move only the common mode, which the CMFB removes. vbt lies between
0.3 and 0.8 V while converting, where an NMOS switch conducts at every corner. In power-down the line
floats up to within a threshold of VDDA, and the PMOS cascodes, whose gate line is pulled to VDDA, keep
the top sources off.

The refresh leaves a kT/C charge on each gate that changes every clock. The model bench measures it
(model_ota.sp drives a unit current into each floating gate at 100 kHz and compares the output with
the output for a unit input) and draws it as white noise at the OTA input under the kT/C effect. A bias
resistor in place of the switches would put its own 4kTR in band: at 10 Mohm about 175 nV/rtHz at the
input.

Integrator 1's DAC limiters were widened with the drive. The PMOS limiters (to VREFP, the plate that
was slower at ss_cold) carry five times a top-source current, and the NMOS limiters (to VREFN, whose
falling plate pulls the summing node negative) 1.56 times. The limiters draw no quiescent current, so
only their mirror ratios changed.

Schematic runs
--------------

Each variant was written into a working copy and run through ``signoff sim --schematic`` of integ_step,
with the gates refreshed from vbp through a transmission gate (the prototype that was reviewed).
The drawn folded cascode settled in 198.8 ns at ss_cold on the schematic (the note on the recycling
folded cascode). Settling is integrator 1's step to 0.1 %; the summing node and top plate are the
minima of the bench's two integrators.

.. list-table::
   :header-rows: 1

   * - cb
     - NMOS / PMOS limiters against the drawn widths
     - settle_int1 at ss_cold
     - settle_int1 at ff_hot
     - summing node, top plate at ff_hot
   * - 0.3 pF
     - 1 / 1
     - 175.5 ns
     - not run
     - not run
   * - 0.6 pF
     - 1 / 1
     - 170.7 ns
     - not run
     - not run
   * - 0.6 pF
     - 2 / 2
     - 149.2 ns
     - 80.6 ns
     - −0.176, −0.187 V
   * - 0.6 pF
     - 1.5 / 1.5
     - 156.4 ns
     - 81.1 ns
     - −0.156, −0.165 V
   * - 0.9 pF
     - 2 / 2
     - 147.3 ns
     - 79.4 ns
     - −0.166, −0.177 V
   * - 0.6 pF
     - 1 / 2
     - 155.7 ns
     - 87.8 ns
     - −0.106, −0.125 V
   * - 0.6 pF
     - 1.25 / 2.5
     - 146.8 ns
     - 84.0 ns
     - −0.117, −0.132 V
   * - 0.9 pF
     - 1 / 2.5
     - 154.5 ns
     - 89.6 ns
     - −0.100, −0.127 V
   * - 0.6 pF
     - 1.5 / 3
     - 144.7 ns
     - 83.3 ns
     - −0.128, −0.137 V
   * - 0.9 pF
     - 1.25 / 3
     - 145.4 ns
     - 84.6 ns
     - −0.107, −0.135 V

Limiters that deliver more than the OTA can follow pull the summing node below the project's −0.15 V,
so the NMOS side, whose kick is negative, was kept near its drawn width. The netlist takes the row of
0.6 pF with 1.25 and 2.5 times the limiters. With the top drive crossed (each gate on the input of its
own side) the drive feeds back positively and integrator 1 runs away (835 ns at tt, its output at
−1.43 V), which the planted fault topdrive_crossed uses.

Figures of the drawn OTA
------------------------

The clean-clone CI run of commit 1ba713c simulated every bench with the drive in its integrators and
the OTA from its extraction. The figures before the drive come from the clean-clone CI run of commit
1d9fba7, on the same benches except for the drive's own nodes.

.. list-table::
   :header-rows: 1

   * - figure
     - with the drive (tt, ss_cold, ss_hot, ff_hot)
     - before
   * - integrator 1 step to 0.1 %
     - 106.9, 147.8, 138.1, 85.7 ns
     - 131.3, 187.0, 167.3, 99.4 ns
   * - integrator 2 step to 0.1 %
     - 70.7, 90.9, 88.5, 57.4 ns
     - 82.9, 105.2, 106.0, 66.5 ns
   * - differential margins, integrate / sample phase, worst
     - 83.8 / 88.4 deg
     - 85.2 / 78.7 deg
   * - CM margins, integrator 1 / 2, worst
     - 81.1 / 76.9 deg
     - 82.8 / 80.3 deg
   * - gain over the ±0.23 V swing, worst (ss_hot)
     - 60.8 dB
     - 60.8 dB
   * - summing node, lowest
     - −0.092 V
     - −0.115 V
   * - active supply current at tt
     - 179.8 uA
     - 164.1 uA
   * - in-band noise, worst
     - 10.2 uV
     - 10.6 uV
   * - charge-transfer spread
     - 0.0120, 0.0177, 0.0252, 0.0120 %
     - 0.0116, 0.0199, 0.0223, 0.0119 %
   * - integrator 1 offset, mean ± 3 sigma of 30 samples at tt
     - −5.52 / +5.13 mV
     - −3.97 / +3.96 mV
   * - bias settling after power-down, worst
     - 1.17 us
     - 1.34 us

A second clean-clone run, of commit e571cf3, gave integrator 1 147.2 ns at ss_cold and 140.8 ns at
ss_hot: Magic lists the OTA's capacitors in another order in each extraction, and the step's last
0.1 % is slow enough that the figure moves by one to three nanoseconds with it. The two refresh lines
add 16 uA at tt. The hold-phase margins rose because cb loads the summing nodes
while the gates sit on the line. The gain row reads the DC gain with the top gates on vbp, so it is the
same stage as before. The charge-transfer spread is still dominated by the difference between the
positive and negative steps of the deck (0.009 to 0.014 %), which is the leak of the held output, 0.25/A
through the OTA's DC gain A, and at ss_hot the larger steps lose 0.012 % more than the small ones. The
floating gates act on the change of the summing node within an integrate phase, measured from its value
when c1 fell, so the drive raises the gain for the step but not the DC gain that sets the leak. Neither the drive nor the limiters move the offset: with the same draws, samples 1 to 3
of the offset bench at tt gave −0.388, −2.092 and −0.389 mV with the drive, −0.378, −2.100 and −0.387 mV
with its gates held on the line (c1 tied high), and −0.386, −2.098 and −0.387 mV with the limiters at
their former widths (``signoff sim --samples 3`` on working copies). The samples draw differently from
before the drive (sample 1 gave −2.364 mV in the offset-drift run of commit 449ce92), so the two spreads
come from different draws of 30. At the crossings
integrator 1 settles in 166.1 ns at ss_cold_high (205 ns before) and within 130 ns elsewhere (the
crossings document).
