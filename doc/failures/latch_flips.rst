==============================================
Simulated latches flipped on slow clock edges
==============================================

The update bench read -20 quarter codes at ss_cold on the extracted pair,
where the schematic had read +12, and +4 at ff_hot. The sign streams that
the loop registered held runs of wrong samples while both preamp outputs
were 40 to 100 mV clear of VCMP.

Cause
=====

About 30 ns into a 100 ns clock edge, where the comparators' clock buffers
begin to switch, ngspice tried a step of about 40 ns, rejected it, and
retried a 2 ns step from the rejected solution. In that solution the
StrongARM arms and the SR latch had swapped states, and the retried step
kept them, because those nodes hold about 1 fC, less than chgtol (1e-14 C),
so the truncation check never saw the swap. With the clock high the
latches are bistable and nothing in the circuit can move them. 25 of 48
sign changes in 1.7 ms of the ss_cold run came 27 to 42 ns after an edge
began, and those after a falling edge reached the loop, which samples the
signs as CLK falls through DVDD/2 about 50 ns into the edge.

Settings that did not cure it, each on the first 1.7 ms at ss_cold: itl4
100 (25 such changes), trapezoidal integration (68), gmin 1e-15 (31) and
rshunt 1e13 (30). chgtol 1e-16 left 3 and took 60% longer. 10 ns clock
edges left none, but they move each comparator's offset by up to 1.5 mV
(six tt samples), because a short integration phase divides the latch's
own mismatch by less gain, so they would test another clock.

Fix
===

The clocked benches keep 100 ns edges and draw each one as five straight
pieces (benches/clock.spice), so ngspice places a time point every 20 ns
along the edge and never steps across the buffers' switching. The same
1.7 ms then showed two sign glitches, both within 3 ns of a rising edge's
start and gone at the decision, where the loop does not sample, at the
CPU time of the plain edges (68 s against 74 s, run side by side). Pieces
on the falling edge alone left 26 such changes. With the pieces the update
row read +12 at tt, ss_cold, ss_hot and ff_hot. Six tt offset samples read
as with plain edges to within 0.01 mV, so the offset bench, which reads
each decision in mid-phase, had not been affected.
