* ----------------------------------------------------------------------------
* preamp.spice             20 dB capacitive-feedback microphone preamplifier
* ----------------------------------------------------------------------------

.subckt preamp AVDD AVSS IN OUT RST RSTB VBP VBPC VBN VBNC VREF VFD MIDN

* ============================================================================
* Amplifier
* ============================================================================

XOTA   AVDD AVSS VREF SUM OUT VBP VBPC VBNC ota

* input capacitor, thirty units for a gain of 10 with three feedback units
* Separate 15 x 15 um units (about 0.47 pF) for a common-centroid array.
* Bottom plates face the driven nodes to keep their parasitic off SUM.
XCI0   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI1   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI2   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI3   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI4   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI5   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI6   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI7   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI8   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI9   SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI10  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI11  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI12  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI13  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI14  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI15  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI16  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI17  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI18  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI19  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI20  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI21  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI22  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI23  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI24  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI25  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI26  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI27  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI28  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI29  SUM  IN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* feedback capacitor, three units
* Three units rather than one because the zero-bias junctions on SUM reach
* about 3.5 pS at 70 C, which with a single unit puts the high-pass corner
* near 1 Hz.
XCF0   SUM  OUT  sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCF1   SUM  OUT  sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCF2   SUM  OUT  sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ============================================================================
* Output low-pass
* ============================================================================
* A unity-gain transconductance follower charges LP, so LP carries the mean
* of OUT and the follower below sees a few tens of millivolts of a loud
* tone.
* Its current is odd in OUT - LP and bounded, so a tone slews LP
* symmetrically about the tone's mean and nothing is rectified.

* input pair, nfet for the common mode near VCMP
* Each device is a self-cascode, a long device under a wide short one on
* the same gate, so the long device's drain sits a few thermal voltages
* above its source whatever LD and LP are. Plain devices, whose drains sat
* 0.6 V apart, left LP 5 mV off OUT at ff_hot.
XML1   M1   OUT  LT   AVSS  sky130_fd_pr__nfet_01v8 W=4    L=16   as=1.16   ad=1.16   ps=8.58   pd=8.58
XML1C  LD   OUT  M1   AVSS  sky130_fd_pr__nfet_01v8 W=4    L=1    as=1.16   ad=1.16   ps=8.58   pd=8.58
XML2   M2   LP   LT   AVSS  sky130_fd_pr__nfet_01v8 W=4    L=16   as=1.16   ad=1.16   ps=8.58   pd=8.58
XML2C  LP   LP   M2   AVSS  sky130_fd_pr__nfet_01v8 W=4    L=1    as=1.16   ad=1.16   ps=8.58   pd=8.58
* pfet mirror, self-cascoded alike
XML3   M3   LD   AVDD AVDD  sky130_fd_pr__pfet_01v8 W=4    L=16   as=1.16   ad=1.16   ps=8.58   pd=8.58
XML3C  LD   LD   M3   AVDD  sky130_fd_pr__pfet_01v8 W=8    L=1    as=2.32   ad=2.32   ps=16.58  pd=16.58
XML4   M4   LD   AVDD AVDD  sky130_fd_pr__pfet_01v8 W=4    L=16   as=1.16   ad=1.16   ps=8.58   pd=8.58
XML4C  LP   LD   M4   AVDD  sky130_fd_pr__pfet_01v8 W=8    L=1    as=2.32   ad=2.32   ps=16.58  pd=16.58
* tail, about 400 pA
* Four long devices in series on VBN carry about 1/125 of a bias unit (350
* to 470 pA over the corners). L stays at 16, because the model bin of
* W = 0.42, L = 20 has a negative channel-length modulation at ss.
XMLT1  LT   VBN  LT1  AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMLT2  LT1  VBN  LT2  AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMLT3  LT2  VBN  LT3  AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMLT4  LT3  VBN  AVSS AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42   pd=1.42
* low-pass capacitor, about 40 pF of gate
XMLC   AVSS LP   AVSS AVSS  sky130_fd_pr__nfet_01v8 W=10   L=10   m=48   as=0 ad=0 ps=0 pd=0
* fast-start bypass, closed while RST is high
* A transmission gate, because an nfet alone barely conducts at ss_cold
* with both ends near 1 V and left LP far from OUT after a 1 ms reset.
XMLS   LP   RST  OUT  AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMLSP  LP   RSTB OUT  AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42

* ============================================================================
* DC feedback
* ============================================================================

* follower, 50 nA
* 50 um2 and long, so its Vgs tracks the replica in the bias block and
* varies little over the corners. Its drain is on VFD, a copy of VCMP, so
* it sees the replica's Vds at every supply and under any output swing.
XMF    VFD  LP   FOL  AVSS  sky130_fd_pr__nfet_01v8 W=4    L=12.5 as=1.16   ad=1.16   ps=8.58   pd=8.58
* follower sink, copy of the bias master
* 1 % wider than the master because it runs at a lower drain voltage
XMFS   FOL  VBN  AVSS AVSS  sky130_fd_pr__nfet_01v8 W=8.1  L=8    as=2.349  ad=2.349  ps=16.78  pd=16.78

* pseudo-resistor, nfet pair
* Two long devices back to back with the gates on MIDN, in an
* isolated p-well on MIDN. MIDN follows the lower of SUM and FOL and biases
* the p-well, so no diffusion on SUM is ever forward-biased. The deep
* n-well sits on VREF, the DC level of both ends, so the p-well junction
* carries no current at rest. No n-well floats on a signal node.
* The whole row, pair, switch and dummy, is one diffusion strip, so each
* internal strip between two gates is shared; the area and perimeter
* figures below are the shares. FOL's one strip is drawn as long as SUM's
* two, so both ends carry about the same junction. The junctions of SUM and FOL to the
* p-well leak about 2 pS each at ff and 70 C and set the floor of the
* high-pass corner, so the strips are kept few and short.
XMN1   MIDN MIDN SUM  MIDN  sky130_fd_pr__nfet_01v8 W=0.42 L=18   as=0.1050 ad=0.1218 ps=0.50   pd=1.42
XMN2   MIDN MIDN FOL  MIDN  sky130_fd_pr__nfet_01v8 W=0.42 L=18   as=0.2940 ad=0.1218 ps=1.82   pd=1.42

* fast-start switch, closed while RST is high
* A pfet cannot turn on with both terminals near 0.3 V, so an nfet is used.
* L = 0.3 gives it twice the channel charge of its dummy.
XMSW   SUM  RST  FOL  MIDN  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3  as=0.1050 ad=0.2940 ps=0.50   pd=1.82
* charge dummy, driven in antiphase
* It takes back the charge that the switch leaves on SUM at release.
XMSD   SUM  RSTB SUM  MIDN  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1050 ad=0.1050 ps=0.50   pd=0.50

.ends preamp
