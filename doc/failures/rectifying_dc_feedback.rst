==============================================
DC feedback rectified a loud tone
==============================================

Under 0.5 s of 100 mVpp at 60 Hz on MIC_A and 500 Hz on MIC_B, started at a
release with quiet inputs, the mean of each preamp output against VCMP over
the last 50 ms read +23.7 mV at tt and +155.4 mV at ff_hot on the extracted
pair of 9b79cd5 (sustained bench, `signoff sim` at each corner). On the
schematic at ff_hot the mean was still rising, from +24 mV at 10 ms to
+42 mV at 0.2 s.

Cause
=====

The pseudo-resistor returned FOL, a copy of OUT one follower Vgs lower. With
SUM and so FOL resting at VREF (0.25 to 0.39 V), the lower half of a 1 Vpp
output asks FOL to go below AVSS, so the follower's sink left saturation and
FOL clipped. The pseudo-resistor then carried a net current on every cycle.

Two more rectifiers sat behind the clipping and showed once it was gone. A
pseudo-resistor whose gates and well float on its own middle node is not a
resistor for large swings: the middle node settles near the lower of its two
ends, so one device passes its zero-Vgs current all cycle long and the mean
current runs one way. With the follower moved to the OTA input and the
pseudo-resistor returning OUT itself, ff_hot still drifted from +9 to
+23 mV in 0.2 s. A follower whose drain sits on OUT falls into triode at
the output's troughs. With an ideal resistor in place of the pseudo-resistor
the 500 Hz channel still drifted to +12 mV at ff_hot.

Fix
===

A transconductance follower now drives LP, the gate of the follower, from
OUT. Its current is odd in OUT - LP and bounded by a tail of about 400 pA
into about 40 pF of gate capacitance, so a loud tone slews LP by a few tens
of millivolts symmetrically about the tone's mean. Self-cascoded input and
mirror devices hold its offset under 0.3 mV, where plain devices with drains
0.6 V apart left LP 5 mV off OUT at ff_hot. The follower's drain is on VFD,
a copy of VCMP that the bias block holds with a stack of its own, so it
matches the replica at every supply and never leaves saturation. With the
drain on VCMP itself, the current that charges FOL's capacitance at audio
frequencies flowed through the replica into VREF: the outputs led by 33 us
at 60 Hz and each channel's loud tone reached the other one's edges. FOL now moves by tens of millivolts, and the nfet
pseudo-resistor sees no swing that its floating well can rectify. The pfet
pair and its n-well on MID were removed, because its well junction leaked
into SUM at 70 C and forced a pair strong enough to raise the high-pass
corner. A transmission gate joins LP to OUT in reset, and a dummy of half the
switch's channel, in antiphase, takes back the fast-start switch's charge.
FOL's diffusion in the pseudo-resistor strip is drawn as long as SUM's two,
so both ends carry about the same junction to the p-well.

The residue is set by the asymmetry of the follower's two saturated
currents, the mismatch of its pfet mirror, and is a fraction of the tone's
amplitude. On the schematic at ff_hot it was 1.2 to 3.3 mV with nominal
devices and up to 8.9 mV in four mismatch samples (static offsets
included); a larger mirror made the 500 Hz channel worse, because the mirror
then turns on too slowly between half cycles at the 80 pA of the earlier
tail.
