==============================================
Clocked comparators slowed the skew bench 30x
==============================================

The first skew bench ran both comparators on the 50 kHz clock for the whole
20 ms record. One mismatch sample took 7 minutes at tt, so the 120 runs of
the skew row would have needed about 14 CPU hours.

Cause
=====

Every latch decision forces ngspice down to picosecond steps, and the
pseudo-resistor tolerances (gmin and abstol near 1e-15) make each step
expensive. A 2 ms clocked record took 20 s against 5 s for a 10 ms record
with the clock held low.

Fix
===

The skew, supply and burst benches keep the comparators as loads with the
clock held low, and the skew record was cut to 1.6 periods of 150 Hz, of
which the first millisecond is not read. The comparators' kickback is still
simulated, clocked, in the offset, start-up, power, update and lock benches.
A skew sample now takes about 8 s.
