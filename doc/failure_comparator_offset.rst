Comparator offset under mismatch
================================

Thirty mismatch samples of the comparator at tt gave an input-referred offset of −4.2 mV mean and
34.5 mV sigma, a 3σ of 103 mV against the project's ±40 mV. The input pair was 1 µm by 0.15 µm, chosen
for a small kickback, and its threshold mismatch alone has a sigma of about 29 mV. The loop moves
integrator 2's output by the offset, and that output must stay within the ±0.23 V over which the OTA
gain holds.

The pair is now 4 µm by 0.5 µm, 13 times the gate area. The same 30 samples give a sigma of 6.3 mV
and a mean ± 3σ of −20.1 / +17.7 mV, and the decision at 1 mV takes 2.05 ns at ss_cold against 2.8 ns
before, because the wider pair has more gm (clean-clone CI run of commit 36effc6; the first run of the
change, a `signoff sim` on a working copy, gave the same figures). The kickback onto integrator 2's
output is 5.6 to 12.8 mV over the four corners (comparator bench, same run).
