Summing-node kick at the start of the integrate phase
=====================================================

Integrator 1 connects the top plate of each 1 pF sampling capacitor to the summing node on p2 and moves the bottom plate to a reference on p2d.
The VREFN switch is a bootsw that closes in about 1 ns, so at full scale (VINP at 1.2 V, bit selecting VREFN) the bottom plate falls by 0.6 V long before the OTA can respond.
The charge divides between Cs and Ci in series with the lightly loaded output, and the summing node and the top plate fell to -0.41 V at ff_hot, where the off NMOS switches on those nodes conduct.
The PMOS switch to VREFP turns on over about 11 ns and makes only a positive kick, which does no harm.
The OTA output stage supplies about 10 uA per side, so moving 0.6 pC takes about 60 ns, and the plate must follow no faster than that for the node to stay above -0.15 V.

Fix
---

VREFN now reaches each bottom plate through 25 kOhm of res_high_po (xdpr, xdnr) in series with the select bootsw, and a second bootsw (xdpb, xdnb) bypasses the resistor about 45 ns into p2d.
The bypass select (hnlate, hplate) is hn or hp delayed by a res_high_po and MIM RC, with the resistor in the drain of the discharging NMOS, and it falls within about 2 ns of hn or hp, ahead of the next p1.
With the bypass the resistor's own exponential tail does not enter the settling time.

Attempts
--------

Each attempt was simulated with the integ_step deck and the corner's models, the variant netlist taking the place of circuits/integrator.sp.
The third attempt at ff_hot and ss_hot was run with ``signoff sim signoff/azuregauge.toml integ_step --corner ff_hot -j 1`` (and ``--corner ss_hot``), and the second attempt on the current cells with ``signoff sim signoff/azuregauge.toml integ_step -j 1`` (every corner). The other rows are direct ngspice runs of the same deck.
Other cells changed while this was done (the CMFB switches moved to bootref, and the PMOS in bootsw and srlatch went to 0.18 um), so each row gives the baseline it was compared with.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ff_hot summing node, top plate
     - settle_int1 at ff_hot, ss_hot, ss_cold
   * - none
     - as drawn, cells of the first attempt
     - -0.408 V, -0.413 V
     - 97 ns, not run, 226 ns
   * - 1
     - 10 kOhm in series with each VREFN bootsw (and with integrator 2's join and VREFN bootsws)
     - -0.223 V, -0.227 V
     - 140 ns, 244 ns, 260 ns
   * - 1
     - the same with 20 kOhm
     - -0.162 V, -0.166 V
     - 189 ns, not run, not run
   * - 2
     - 25 kOhm and a bypass whose delay NMOS had the resistor at its source
     - -0.143 V, -0.162 V
     - 102 ns, 195 ns, 213 ns
   * - none
     - as drawn, current cells
     - not run
     - not run, 211 ns, 242 ns
   * - 2
     - the same, current cells
     - -0.135 V, -0.381 V
     - 112 ns, 220 ns, 350 ns
   * - 3
     - resistor moved to the NMOS drain
     - -0.134 V, -0.206 V
     - 112 ns, 206 ns, 241 ns

A plain resistor fails because its own tail must settle to 0.2 % of the plate step, which takes six time constants, so the settling time grows by the whole delay.
In the second attempt a 30 kOhm resistor made the kick worse (-0.158 V), because the bypass then closed on a larger remainder.
With the resistor at the source the delay followed the NMOS threshold at 1.62 V, which is the likely reason that settle_int1 at ss_cold rose to 350 ns, and with the resistor at the drain it is back to 241 ns.

The third attempt met the summing-node row at ff_hot.
The top-plate minimum that remains comes from bootsw turn-off while the top plates float in the non-overlap gaps, not from the DAC.
When p1v and p1d fall, and when p2d falls with p2 already open, the gate charge of the input, join and DAC bootsws pulls the floating plate pairs down by 0.15 to 0.17 V in integrator 1 and by 0.2 to 0.38 V in integrator 2 for about 4 ns.
These minima move by tens of millivolts with the time step.
A fix needs a bootsw whose turn-off charge goes to its driven terminal (a slower gate fall) or more capacitance on the floating plates.

settle_int1 misses its 200 ns limit at ss_hot and ss_cold with the DAC as drawn as well (211 ns and 242 ns), because the OTA slews at about 10 uA per side.

The charge check (charge_transfer bench) gives a spread of 0.0062 % at tt and 0.0088 % at ff_hot with the second attempt's netlist and the cells before the 0.18 um PMOS change. It was not run again on the third.

The third attempt is not in the netlist. The OTA current was raised by about 1.5 times afterwards
(bias resistor 47 um in place of 57 um), because integrator 1 missed its 200 ns settling limit at
ss_cold and ss_hot with the DAC as drawn. With the raised current, integ_step at ss_cold gave 305 ns
for integrator 1 with the third attempt and 198 ns with the plain DAC, so the plain DAC was kept and
the summing-node and top-plate rows stay open with their best figures (-0.369 V and -0.378 V at
ff_hot with the plain DAC, -0.134 V and -0.206 V with the third attempt).

Current limiters
----------------

The kick is now mended at its cause. Each bottom plate of integrator 1 reaches VREFN through an NMOS
current limiter in series with the select bootsw, and VREFP through a PMOS current limiter in series
with a PMOS select switch. The limiters are always biased, from mirrors of the OTA's own vbp and vbn,
so the plate moves at a rate that tracks the OTA's current over corners and the OTA output follows it
without slewing the wrong way.

Each attempt below was simulated with ``signoff sim signoff/azuregauge.toml integ_step --corner CORNER``
on a working copy that held the variant, with the schematic OTA for attempts 4 to 9 and the extracted
OTA for attempt 10. The minima are the lower of integrator 1's and 2's.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - summing node, top plate at ff_hot
     - settle_int1 at tt, ss_cold, ss_hot, ff_hot
   * - 4
     - one NMOS limiter shared by both plates behind the VREFN bootsw and one PMOS limiter behind the
       PMOS switches, each at 0.75 of the OTA's top-source current
     - -0.159 V, -0.210 V
     - not run, 983 ns, not run, 246 ns
   * - 5
     - the PMOS switch itself limits, its gate taken to a diode bias when selected, in a well on VREFP
     - -0.130 V, -0.319 V
     - 193 ns, 345 ns, 233 ns, 129 ns
   * - 6
     - bias current raised 1.2 to 1.7 times by a shorter core resistor (82, 72 and 78 um, core at half
       width), PMOS limiter units widened
     - -0.176 to -0.215 V, -0.197 to -0.291 V
     - 131 to 154 ns, 220 to 291 ns, 170 to 187 ns, 86 to 100 ns
   * - 7
     - VT-referenced bias core (note on the VT-referenced bias)
     - not run
     - not run
   * - 8
     - limiters placed next to the plates, the select switches toward the references, each limit 1.0
       of the top-source current
     - -0.155 V, -0.272 V
     - 132 ns, 228 ns, 168 ns, 88 ns
   * - 9
     - NMOS limit 1.25 and PMOS limit 2.0 of the top-source current, integrator 2's plates loaded
       with 50 fF each, bias of attempt 6 at 78 um
     - -0.135 V, -0.143 V
     - 115 ns, 181 ns, 151 ns, 78 ns
   * - 10
     - attempt 9 with the weak-inversion bias core at 36 um, the vbpc diode widened, and 100 fF on
       integrator 2's plates (ss_cold and ss_hot run with 50 fF)
     - -0.121 V, -0.132 V
     - 131 ns, 187 ns, 167 ns, 100 ns
   * - 11
     - attempt 10 with the mirrors' sa and sb removed, extracted OTA
     - -0.110 V, -0.129 V
     - 132 ns, 186 ns, 165 ns, 100 ns
   * - 12
     - select switches between the plates and the limiters, limiter sources on the references, NMOS
       limit 0.75 and 1.0, PMOS units 16 um wide at 1.5 of the top-source current, extracted OTA
     - -0.111 to -0.133 V, -0.125 to -0.139 V
     - 144 ns, 238 to 242 ns, 170 to 176 ns, 105 to 106 ns

In attempt 4 the PMOS limiter's diode had no headroom under VREFP at ss_cold (note on the DAC PMOS
limiter), so the VREFP plate took over 900 ns. Attempts 5 and 8 showed that the first limiter
positions put the bootsw boost charge and the PMOS gate swing straight onto the plate, which kicked
both summing nodes by -50 to -100 mV in common mode before the ramp began. Attempts 6 and 9 were the fastest
at the slow corners, but they drew 194 to 226 uA at tt, and at 78 um the OTA gain over the output
swing fell to 48.8 dB at ff_hot (note on the OTA swing at higher current). Integrator 2's top plate
was the lowest node in most attempts up to 8 (down to -0.32 V at ff_hot). Its sampling and join bootsws turn off onto plates
that float with the top plate in the non-overlap gap, and the 100 fF loads divide that charge.

Attempt 12 came from the design review, which showed that a select switch in the limiter's source
cuts the limit to 0.71 of the nominal ratio at ss_cold. With the switch on the plate side the limit
reached its ratio, but the VREFP plate's last millivolts then took 27 ns a time constant through the
limiter's weak-inversion triode region and the small PMOS switch, and integrator 1 settled later at
ss_cold than with attempt 11.

Attempt 11 is in the netlist. Both minima are met at every corner. Integrator 1 settles within the
200 ns limit everywhere, but misses the 150 ns design target at ss_cold (186 ns) and ss_hot (165 ns).
At ss_cold the OTA's top-source current is 11.4 uA, and the plates need about 100 ns to move 0.6 pC
at the rate that the OTA can follow with the summing node within 0.1 V. The current can't rise
further, because at ff_hot the OTA's 8 um long sinks and its PMOS cascodes leave saturation over the
output swing, and the tt supply current is bound to 200 uA. A faster slow corner needs an OTA that
slews beyond its quiescent current (class-AB output or a recycling folded cascode), which is a new
stage and is not built.

That stage was built later as a class-AB drive of the OTA's top sources (note on the class-AB drive of
the OTA's top sources), and the limiters were widened with it to 1.56 times (NMOS) and five times
(PMOS) a top-source current. Integrator 1 then settled in 147.8 ns at ss_cold and 138.1 ns at ss_hot,
with the summing node at −0.092 V at worst (clean-clone CI run of commit 1ba713c).
