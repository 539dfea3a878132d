* ----------------------------------------------------------------------------
* preamp.spice             20 dB capacitive-feedback microphone preamplifier
* ----------------------------------------------------------------------------

.subckt preamp AVDD AVSS IN OUT RST VBP VBPC VBN VBNC VREF MID MIDN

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
* DC feedback
* ============================================================================

* output follower, 50 nA
* 50 um2 and long, so its Vgs tracks the replica in the bias block and
* varies little over the corners. Its drain is on OUT, as the replica's is
* on VCMP, so the two see the same Vds at every supply.
XMF    OUT  OUT  FOL  AVSS  sky130_fd_pr__nfet_01v8 W=4    L=12.5 as=1.16   ad=1.16   ps=8.58   pd=8.58
* follower feed, one cascoded bias unit into OUT
* The OTA takes up only its mismatch against the sink, about 1 nA, which
* is 0.07 mV at its input.
XMFP   FP   VBP  AVDD AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8    as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMFPC  OUT  VBPC FP   AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1    as=1.8125 ad=1.8125 ps=13.08  pd=13.08
* follower sink, copy of the bias master
* 1 % wider than the master because it runs at a lower drain voltage
XMFS   FOL  VBN  AVSS AVSS  sky130_fd_pr__nfet_01v8 W=8.1  L=8    as=2.349  ad=2.349  ps=16.78  pd=16.78

* pseudo-resistor, pfet pair
* Two pfets back to back with the gates on MID. One of them always sits at
* Vsg = 0, so the current stays at leakage level for either polarity and the
* feedback resistance is far above 1 TOhm. MID follows the higher of SUM and
* FOL, so the n-well on MID never forward-biases the diffusion on SUM. With
* the wells on FOL, a 0.5 V output swing forward-biases the SUM junctions
* every cycle and at 70 C shifts the output 0.15 V below VCMP.
XMR1   MID  MID  SUM  MID   sky130_fd_pr__pfet_01v8 W=0.42 L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMR2   MID  MID  FOL  MID   sky130_fd_pr__pfet_01v8 W=0.42 L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42

* pseudo-resistor, nfet pair
* Mirror image of the pfet pair. MIDN follows the lower of SUM and FOL and
* biases its p-well, so the nfet diffusions on SUM are never forward-biased
* either. The p-well's deep n-well sits on VREF. On FOL, that junction was
* reverse-biased whenever FOL rose above SUM, and its current reached SUM
* through the p-well, a negative conductance that outgrew the pair's at
* 70 C. W/L of 1/4 carries the n-well's leakage at ss_hot with 0.9 mV at
* the output of the extracted pair.
XMN1   MIDN MIDN SUM  MIDN  sky130_fd_pr__nfet_01v8 W=1    L=4    as=0.145  ad=0.29   ps=1.29   pd=2.58
XMN2   MIDN MIDN FOL  MIDN  sky130_fd_pr__nfet_01v8 W=1    L=4    as=0.29   ad=0.29   ps=2.58   pd=2.58

* fast-start switch, closed while RST is high
* A pfet cannot turn on with both terminals near 0.3 V, so an nfet is used,
* in the p-well of the nfet pair. It shares its SUM diffusion with XMN1, so
* each carries half of it. Minimum size for the charge it injects at
* release, which still moves the output about 9 mV at tt (0.9 mV at the
* input) and decays with the pseudo-resistor.
XMSW   SUM  RST  FOL  MIDN  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.145  ad=0.1218 ps=1.29   pd=1.42

.ends preamp
