=================================================
The W = 0.42 um, L = 20 um nfet bin fails at ss
=================================================

The first low-pass tail was a stack of nfets of W = 0.42 um and L = 20 um.
At ss_cold and ss_hot the operating point failed with a singular matrix at
the body node of the bottom device.

Cause
=====

The kit's model bin that holds W = 0.42 um, L = 20 um has a negative
channel-length modulation coefficient (Pclm) at the ss corner, for nfet
and pfet alike. ngspice stops on it when its model check is on, and the
project's runs turn that check off, so the device was simulated with an
unphysical output conductance. L = 18 and 16 um and W = 0.5 um are clean.

Fix
===

The low-pass tail is a stack of four devices of L = 16 um, and the
pseudo-resistor pair uses L = 18 um. The bias block's start-up device XMSP
(pfet, W = 0.42 um, L = 20 um) sits in the same bin and was left as it is;
it only charges START while VBN is low.
