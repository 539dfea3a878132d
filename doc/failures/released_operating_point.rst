=============================================
Benches started from the released state
=============================================

To save run time, the skew and offset benches were changed to start from
the released operating point, with RST_N high from t = 0, on the
assumption that the operating point is the settled state. In the first
whole sign-off run on the extracted pair, samples 23 and 26 of 30 at
ss_cold gave no skew and no offset figure. Both outputs sat at the upper
rail for the whole record.

Cause
=====

For those two mismatch samples the operating point did not converge by gmin
or source stepping, and ngspice fell back to a transient operating point.
That one starts the bias from zero current, and with the fast-start switch
open nothing brings the summing nodes back, because the pseudo-resistor
takes seconds.

Fix
===

Both benches hold RST_N low for 400 us, with the clock stopped and the
inputs quiet, and release it before their stimulus, as the offset bench
did before. All 30 samples at ss_cold then gave figures (`signoff sim
signoff/powder_lag.toml skew` and `offset`, `--corner ss_cold --samples
30`): skew 0.13 us, offset sigma 0.43 mV (A) and 0.42 mV (B).
