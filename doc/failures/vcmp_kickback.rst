=========================================
Comparator kickback moved the trip point
=========================================

The first whole-front-end offset run at tt, with no mismatch, tripped
channel A at +2.87 mV at its input, although the preamp alone sat 0.2 mV
from VCMP and the comparator alone had a mean offset of 0.74 mV.

Cause
=====

Both comparators compare a preamp output, which the OTA holds at a low
impedance, with VCMP, which the 50 nA replica drives through several
hundred kOhm and which carried only 0.1 pF. The charge that each latch
kicks onto its inputs therefore lands mostly on VCMP and moves it by tens
of millivolts during the decision.

Fix
===

The VCMP reservoir was raised to ten units of the preamp's MIM capacitor
(4.6 pF), which puts its corner near 50 kHz. The same run then tripped at
-0.64 mV. A second finding of the same run is that the latch resolves only
to a few millivolts under ngspice's default reltol, so the offset bench sets
reltol to 1e-4, where its trip point agrees with 1e-5 within 0.001 mV. The
whole-circuit benches keep the default reltol for run time, so their
comparators carry about 1 mV of input-referred numerical threshold error.
