OTA gain over the swing at higher current
=========================================

Raising the bias current 1.5 times for settling at the slow corners took the OTA gain over the
+-0.23 V swing from 62.4 dB to 48.8 dB at ff_hot and to 53 dB at ss_hot.

At ss_hot the PMOS cascode on the high output (1.13 V) had 0.07 V across it. vbpc comes from a
w = 0.5 um, l = 4 um PMOS diode whose gate-source voltage grows with the current faster than the
cascode's, so the top-source drain fell to 1.20 V. The diode is now 1.4 um wide, which gives 61.9 dB
at ss_hot with the current in the netlist.

At ff_hot the 8 um long sinks carry the top-source current at W/L = 1.8 and need about 0.35 V at
21 uA. That sets the highest current that the drawn OTA can take at ff_hot, so the bias current at
ff_hot was left near its old value and the spread between corners was reduced instead (note on the
VT-referenced bias).
