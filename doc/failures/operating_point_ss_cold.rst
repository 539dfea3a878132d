=========================================
Operating point lost at ss_cold
=========================================

At ss_cold the first whole-front-end AC benches printed an output 584 mV
above VCMP and a phase margin of 45 deg, although the preamp alone had
converged there.

Cause
=====

With gmin and abstol near 1e-15, Newton iterations on the summing nodes,
which only the pseudo-resistors tie down, did not converge within the
default 100 iterations, and gmin and source stepping failed as well.
ngspice then fell back silently to a transient operating point, which leaves
each summing node where the capacitors put it while the supplies ramp.

Fix
===

itl1=1000 is set with gmin and abstol for every bench, and the operating
point at ss_cold now converges by gmin stepping (output 1.5 mV from VCMP,
phase margin 76 deg). The gain bench prints out - VCMP of each channel as
the row output_dc, limited to 2 mV, so a lost operating point fails a row.
