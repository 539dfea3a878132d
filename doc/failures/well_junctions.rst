================================================
Well junctions on the pseudo-resistor
================================================

The pseudo-resistor's n-well (MID) and the nfet pair's p-well (MIDN) float
with the feedback node, and the first schematics carried none of their
junctions. With the junctions added at estimated drawn areas, in
`signoff sim signoff/powder_lag.toml gain` at the four corners, the
operating point put both outputs at the supply rail (871 mV above VCMP at
tt), and the n-well junction alone moved OUT - VCMP from 0.04 to 1.19 mV at
tt.

Cause
=====

Three faults were found, one in the circuit and two in the simulation.

The p-well's deep n-well sat on FOL. Whenever FOL rises above SUM, the
p-well follows SUM, so the p-well to deep n-well junction is reverse-biased
and its current flows through the p-well into SUM. That is a negative
conductance across the pseudo-resistor. At 70 C it is 5 pS for a 30 um2
p-well, more than the pseudo-resistor's own 2.5 to 4.3 pS, so the feedback
node runs away to a rail.

With the kit's parasitic diode subcircuit pw2dn on the p-well, every
operating point landed on a false state, the p-well at 0 V against the
junctions' own currents, at every corner and even for a junction of
0.01 um2. Plain ngspice diodes of the same saturation current gave the true
state. What in the kit's subcircuit causes it was not found (it adds a
series resistance of 0.9 nOhm, and with it an internal node).

gmin is also added across every diode junction, and at 1e-15 it leaked
0.4 fA from each well to the substrate, which moved the output 4.6 mV at
ss_cold, where the real junctions leak a thousand times less.

Fix
===

The deep n-well moved to VREF, where the p-well junction sits at the OTA's
offset and passes no current into SUM when FOL swings. Each junction is a
plain diode with the kit's saturation current densities, emission
coefficient and temperature law, in spice/preamp_wells.spice, attached to
the wells through ports of the pair, because extraction leaves well
junctions out. gmin is 1e-18 in every bench. The nfet pair went from
W/L 0.5/20 to 1/4, so that it carries the n-well's leakage at ss_hot with
1.6 mV at the output (limit 2 mV). The high-pass corner is now 0.005 Hz at
ss_cold and 1.55 Hz at ff_hot.
