Input-dependent charge of the top-plate sampling switch
=======================================================

The charge-transfer run gave a spread of integrator 1's transferred charge of 0.053 % at tt and
0.078 % at ff_hot against the project's 0.01 % (model bench, clean-clone CI run of commit 0b324e1).
The note on the summing-node kick had put this down to the settling tail through the DAC's current
limiters. The saved waveforms do not bear that out: 30 ns before the end of the integrate phase the
output is within 7 uV of its final value at tt.

Cause
-----

The error per step, measured output step less Cs/Ci (Vin - Vdac), splits into three parts
(charge-transfer deck of that run at tt with the plates, top plates and summing nodes saved, run by
hand without signoff's spice initialisation; its spread was 0.0537 % against the CI run's 0.0533 %):

* a part that follows the sign of the input: -30 and +29 uV at the two steps with no ideal charge
  (Vin = Vdac = -0.6 V and +0.6 V);
* the summing node's end voltage, -y/A, which the output step carries in full and the sampling
  capacitor carries at a quarter: -115 uV at y = +0.3 V, so A is about 2600 (68 dB) here;
* the bottom plates' end error against the references, 10 uV at full scale, proportional to the step.

The first part is the turn-off charge of the top-plate sampling switch (xtgp, xtgn, gated by p1).
Its channel charge divides between vssa and the top plate; the likely reason that the top plate's
share depends on the input is that it runs out through Cs and the input bootsw, whose resistance
follows the input through the body effect. The null-step error scaled with the switch width: 73, 29
and 10 uV for 4, 2 and 1 um (the same hand-run deck). Divided by the smallest steps of 75 mV it was
most of the spread.

The second part is integrator 1's leakage: the charge that Cs keeps is Cs times the summing node's
end voltage, so a step that ends at y = +0.3 V moves 0.25 x 115 uV more than one that ends at 0 V. In
this deck every bit-0 step ends at +|ideal| and every bit-1 step at 0, so the two bits' ratios differ
by 0.25/A, about 0.0095 % at tt. The model carries this term as leakage, from the OTA's gain table.

Attempts
--------

Each attempt changed only xtgp and xtgn of integrator 1 (integrator 2 keeps 1 um) and ran the
charge-transfer deck of the CI run of commit 0b324e1 with the extracted OTA, under signoff's spice
initialisation.

.. list-table::
   :header-rows: 1

   * - attempt
     - top-plate switch
     - spread at tt, ff_hot
     - at ss_cold, ss_hot
   * - none
     - 2 um by 0.15 um
     - 0.0533 %, 0.0780 %
     - 0.034 %, 0.039 % (CI run of 0b324e1)
   * - 1
     - 1 um
     - 0.0213 %, 0.0288 %
     - not run
   * - 2
     - 0.5 um
     - 0.0118 %, 0.0124 %
     - 0.0199 %, 0.0227 %
   * - 3
     - 0.42 um (minimum width)
     - 0.0113 %, 0.0114 %
     - not run

The hand-run baseline deck at reltol 1e-6, abstol 1e-15 and vntol 1e-9 moved every step by under
0.2 uV, so the figures are not the solver's.

Attempt 2 is in the netlist: an estimated 2 kOhm at tt and a time constant of a few nanoseconds with
Cs, inside the 235 ns of p1. The clean-clone CI run of commit 48ce7b4 gives 0.0118, 0.0199, 0.0227 and
0.0124 % at tt, ss_cold, ss_hot and ff_hot. What remains is the leakage term, 0.25/A at the output
reached in the deck: about 0.0095 % at tt and 0.0148 % at ss_hot, where the summing node ended at -178 uV (A of 1690, 64.5 dB), plus the
settling tail at the slow corners (15 uV 30 ns before the end at ss_hot). Both need more OTA gain, which
the attempts of the crossing note could not give, so charge_transfer_spread stays pending. The model
gives the settling and leakage terms their own SNDR (model bench), and neither limits the conversion.
