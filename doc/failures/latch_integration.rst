===========================================
Wrong latch decisions under trapezoidal steps
===========================================

The first mismatch run of the offset bench gave no figure for 29 of 30
samples at ss_cold. In the nominal run at ss_cold the comparator of channel
A decided low at three clock edges where its input stood 45 to 56 mV above
VCMP, and the ramp's trip points were lost among them.

Cause
=====

The StrongARM latch regenerates in about a nanosecond at ss_cold. ngspice's
default trapezoidal integration stepped across the regeneration in steps of
some 30 ns, and the numerical solution settled on either side. Tightening
reltol to 1e-5 did not remove it. Gear integration, or trtol of 1, did.

Fix
===

Every bench runs with method=gear, set once in the sign-off configuration.
The run time stayed within 15% of the trapezoidal one. The same run showed
that the operating point at ss_cold under reltol 1e-4 falls back to a
transient one, which starts the bias from zero current, so the offset bench
holds RST_N low for 400 us, and that kickback through the 1 kOhm source
reaches the input pin at each clock edge, so the input is read 0.2 us
before the edge.
