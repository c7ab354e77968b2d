Top drive refreshed from the bias core
======================================

The first top drive refreshed each top-source gate from the bias core's vbp through a transmission
gate. In power-down the gates sit near VDDA and the summing nodes at VSSA, so the four 0.6 pF coupling
capacitors of the two drives hold about 1.3 V each, and at wake vbp had to remove about 3 pC through the
core's 4 uA branch. In the reviewer's copy of bias_start with both drives in their wake-hold state
(schematic), the bias settled in 1.66, 2.00, 2.06 and 1.42 us at tt, ss_cold, ss_hot and ff_hot against
the 1.5 us row, and each refresh kicked vbp by −3.8 to +1.5 mV at ss_cold (design review, T1 and
T3). At the 0.31 to 0.77 V of vbp the PMOS half of the gate conducted at most 8.8 uS, against 430 uS
or more for the NMOS half (T5).

Fix
---

Each drive has a refresh line of its own: a PMOS diode at top-source density (half a top source) fed by
two sink fingers on vbn, 8 uA at tt. The line moves both gates of its drive within about 0.3 us at wake,
and its kicks stay off vbp. The switches are NMOS alone. bias_start now holds both drives in their
wake-hold state and reads a copy of a top source on a refreshed gate; it settles in 1.02, 0.94, 1.17
and 0.80 us (``signoff sim signoff/azuregauge.toml bias_start``, extracted OTA). The line's noise and
its mismatch against vbp reach both gates of a drive alike, so they move only the common mode.
