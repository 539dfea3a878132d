=================================================
Extraction gave a dummy the whole FOL diffusion
=================================================

With a charge dummy on FOL beside the one on SUM, the extracted pair's
high-pass corner read 0.97 Hz at ff_hot, where the schematic with the same
devices read 0.48 Hz (`signoff sim` of the gain bench at ff_hot).

Cause
=====

Magic reported the dummy on FOL, whose source and drain are both FOL, with
3.74 um2 of source area and 28.2 um of perimeter: the whole diffusion of the
net, including the follower's source and the sink's drain, which lie in the
substrate. The dummy's body is the pseudo-resistor's p-well, so the
extracted netlist placed that junction between FOL and MIDN, and its
conductance at 70 C outgrew the pseudo-resistor's.

Fix
===

The FOL dummy was removed. It was there only to give FOL the same strip
junctions as SUM, which changed the mean output under a loud tone by about
2 mV on the schematic. The dummy on SUM stays, and its extracted area is the
SUM strip's own.
