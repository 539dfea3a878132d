=====================================
Skew pairing lost to reset glitches
=====================================

The first whole mismatch run of the skew bench gave no figure for 22 of
its 120 samples, spread over every corner.

Cause
=====

The release of RST_N kicks the microphone pins by a few microvolts through
the 1 kOhm sources, and the input sat at exactly 0 V before the tone, so
the input crossed zero several times within 30 ns of the release. The
measurement took the tone's period as the median spacing of the input's
crossings, which those glitches made almost zero, so no output edge found
a partner within a quarter period.

Fix
===

The bench now gives the tone's period to the measurement, and an output
edge pairs with the nearest input edge of the opposite sense within a
quarter of it. The known-answer test of the skew figure now carries such
glitches at the start of its tone.
