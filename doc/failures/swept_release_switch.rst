=========================================
Swept release switch rectified loud tones
=========================================

The first mend for a release of RST_N during sound added to each preamp an
nfet from SUM to FOL in the MIDN p-well, with its gate on a ramp shared by
both channels. A replica held the ramp at a 110 Hz corner in reset, and at
release a constant current discharged it at 3 V/s, so the switch resistance
rose e-fold every 13.5 ms. In the release testbench at tt, channel A with
100 mVpp at 60 Hz, released at the tone's peak, ended with a mean of
+378 mV against VCMP. Its run held out of reset read +8 mV. Without the
switch the same release left +451 mV.

Cause
=====

A subthreshold switch acts as a resistor only for a few thermal voltages
across it, and across SUM and FOL it carries the whole output swing,
+-0.5 V for a 100 mVpp input. With FOL above SUM its current saturates at
the level that the ramp sets. With FOL below SUM, FOL becomes its source,
and the current grows e-fold for every 40 mV. The switch therefore clamps
the negative peaks of the output near VCMP, and the stored level moves
towards the tone's peak instead of its mean. A behavioural model of a
switch whose current saturates in both directions tracked the median of
the tone and still left residues of several to tens of millivolts, and
the amplitude dependence of its corner made the sweep end late for quiet
tones.

Fix
===

The preamp inputs are cut from their pins and clamped to AVSS while RST_N
is low, so the fast-start switch stores the level of a quiet input, which
is the mean of a tone on a pin without DC against AVSS. The clamps open
with the fast-start switches, and the inputs reconnect a few nanoseconds
later through a slow inverter. The same testbench then left residues of
0.02 to 0.24 mV at tt. A DC level on a microphone pin is not removed by
this and still leaves the pseudo-resistor's 15 s time constant.
