Bias settling after power-down
==============================

With vbn made by a separate 1.25 uA diode, the vbn line (about 2.3 pF of OTA sink gates) slewed for more than 1 us, and VBCM, which follows vbn through the replica, settled in 1.77 us at ss_cold against the 1.5 us target.
The core's NMOS diode is now itself a copy of the sink part, so vbn is driven by the core branch.
The start-up kick then set the settling time.
A strong injector overdrove the core threefold, and a weak one (l = 4 um, cleared by a 2 um wide device) ended too late, so the mirror currents rang and needed 1.6 to 1.8 us at ss_cold to stay within 1 %.
The injector is now 2 um long and is cleared by a 4 um wide, 1 um long NMOS on vbn, which ends the kick as vbn comes up. The bias settles in 1.4 us at ss_cold and 0.5 us at tt, but 2.1 us at ss_hot.
The settling time depends on this pair of sizes by several hundred nanoseconds, so it must be rechecked after any change to the bias loads.

Settling at ss_hot
------------------

The figure of 2.1 us at ss_hot stood until the row was judged at every corner. The core loop of the
constant-gm bias has a gain of about 0.67 at its operating point, so the core's nodes settle three
times slower than their own time constants, and the core's NMOS diode carried the sink gates of both
OTAs (about 8 pF). vbn now has a branch of its own, a PMOS on vbp at one top-source finger into an
NMOS diode of one sink finger, about 4 uA at tt, and the core's diode drives only the core and the
start-up sense device. The bias settles in 1.06 us at tt, 1.34 us at ss_cold, 1.31 us at ss_hot and
0.93 us at ff_hot (``signoff sim signoff/azuregauge.toml bias_start``, extracted OTA).
