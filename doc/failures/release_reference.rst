=============================================
Release bench read the release step
=============================================

The first release bench compared a run released at the peak of two tones
with a run held out of reset from the start. On the schematic it read a
residue of 0.2 mV. On the extracted pair at tt both channels stayed about
3 mV off at the end of the record, and release_settle could not be read.

Cause
=====

Both channels were off by the same 3 mV whatever their tone. The charge
that the fast-start switches inject as they open moves each output by a
few millivolts, which then decays with the pseudo-resistor's time constant
of seconds. The reference run had no release, so the bench measured the
release step, which every release makes, and not the effect of sound
present during reset. The delay figure had a second fault on the extracted
pair: the loud tone of the other channel modulates the 150 Hz channel's
delay by about 1.2 us through the coupling of the summing nodes, and the
figure compared each period with the reference's mean delay.

Fix
===

The reference run releases RST_N with its inputs quiet, 1 us after its
start, and its tones start at 2 us, so both runs carry the same release
step. The delay of each period is compared with the reference's delay as
long after its tones start, so the crosstalk, alike in both runs, cancels.
A known-answer test with a 1.5 us delay modulation covers the second
point. At tt the bench then read release_settle 0 ms and release_delay
1.63 to 1.66 ms.
