* ----------------------------------------------------------------------------
* bias.spice               front-end bias lines, VREF and VCMP
* ----------------------------------------------------------------------------

.subckt bias AVDD AVSS IREF VBP VBPC VBN VBNC VREF VCMP VFD

* ============================================================================
* Master and cascode bias
* ============================================================================

* master diode, 100 nA
* Two 50 nA units wide, 100 um2 for low flicker noise on every mirrored line.
* It is not cascoded, so the host current alone defines VBP at power-up.
XMP0   VBP   VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=12.5 L=8  as=3.625  ad=3.625  ps=25.58  pd=25.58
* pin pass device
* Keeps the pin a separate net from VBP. Gate at AVDD holds it in triode,
* so it drops only millivolts at 100 nA.
XMPS   VBP   AVDD  IREF  AVSS  sky130_fd_pr__nfet_01v8 W=1    L=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* pfet cascode gate
* Narrow and long, so its Vsg exceeds a unit cascode by the drain headroom
* of the mirror devices
XMPC   VBPC  VBPC  AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=0.5  L=8  as=0.145  ad=0.145  ps=1.58   pd=1.58
* 50 nA sink from VBN
XMN4   VBPC  VBN   AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=8    L=8  as=2.32   ad=2.32   ps=16.58  pd=16.58

* start-up
* VBN low and VBPC near AVDD is a stable zero-current state. XMSP, a narrow
* copy of VBP, charges START while VBN is low, and XMSU then pulls VBPC to
* AVSS until the sinks on VBN turn on and discharge START. In operation
* XMSP still carries 10 to 20 nA, which XMSN sinks.
XMSP   START VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42   pd=1.42
XMSN   START VBN   AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=2    L=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
XMSU   VBPC  START AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=1    L=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* ============================================================================
* Mirror units, 50 nA each
* ============================================================================

* 50 um2 units and cascodes at the master's density
XMP1   P1    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP1C  VBN   VBPC  P1    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP2   P2    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP2C  VBNC  VBPC  P2    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP3   P3    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP3C  VREF  VBPC  P3    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP4   P4    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP4C  VCMP  VBPC  P4    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
* follower drain level, three units: the two preamp followers and a stack
XMP5   P5    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP5C  VFD   VBPC  P5    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP6   P6    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP6C  VFD   VBPC  P6    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP7   P7    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=8  as=1.8125 ad=1.8125 ps=13.08  pd=13.08
XMP7C  VFD   VBPC  P7    AVDD  sky130_fd_pr__pfet_01v8 W=6.25 L=1  as=1.8125 ad=1.8125 ps=13.08  pd=13.08

* ============================================================================
* nfet bias lines
* ============================================================================

* follower sink master, same device as the sinks it drives
XMN1   VBN   VBN   AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=8    L=8  as=2.32   ad=2.32   ps=16.58  pd=16.58
* nfet cascode gate
* Narrow and long, so the OTA mirror drains sit 0.11 to 0.16 V above AVSS
XMN2   VBNC  VBNC  AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42   pd=1.42

* ============================================================================
* VREF and VCMP
* ============================================================================

* VREF diode, 100 nA
* Very wide for a Vgs near 0.3 V, 100 um2 for low flicker noise. VREF is
* referenced to AVSS so a supply step does not reach the preamp outputs.
XMN3   VREF  VREF  AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=200  L=0.5 as=58   ad=58     ps=400.58 pd=400.58
* follower replica
* Same device, current and source voltage as the preamp followers, and
* 50 um2 so its flicker noise on VCMP stays low
XMR    VCMP  VCMP  VREF  AVSS  sky130_fd_pr__nfet_01v8 W=4    L=12.5 as=1.16 ad=1.16   ps=8.58   pd=8.58
* follower drain stack, the VREF diode and the replica at half density
* It takes the unit that the followers leave and holds VFD at the level of
* VCMP, so each follower sees the replica's Vds. The followers' drains are
* kept off VCMP, because the current that charges FOL's capacitance at
* audio frequencies flowed through the replica into VREF and led the
* outputs by 33 us at 60 Hz.
XMRF   VFD   VFD   VRF   AVSS  sky130_fd_pr__nfet_01v8 W=4    L=12.5 as=1.16 ad=1.16   ps=8.58   pd=8.58
XMNF   VRF   VRF   AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=100  L=0.5 as=29   ad=29     ps=200.58 pd=200.58

* kickback reservoir, ten preamp units
* Both comparators kick VCMP while the preamp output that they compare it
* with sits on a far lower impedance. With 0.1 pF here the channel tripped
* 2.9 mV off at its input. 4.6 pF puts the corner near 50 kHz, still far
* above the audio band and settled within 20 us of a supply ramp.
XCCMP  VCMP  AVSS  sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=10

* wire load estimate, removed after extraction
C_wire_VBP   VBP   AVSS 3f
C_wire_VBPC  VBPC  AVSS 3f
C_wire_VBN   VBN   AVSS 2f
C_wire_VBNC  VBNC  AVSS 2f
C_wire_VREF  VREF  AVSS 3f
C_wire_VCMP  VCMP  AVSS 3f
C_wire_IREF  IREF  AVSS 2f
C_wire_START START AVSS 1f
C_wire_P1    P1    AVSS 1f
C_wire_P2    P2    AVSS 1f
C_wire_P3    P3    AVSS 1f
C_wire_P4    P4    AVSS 1f
C_wire_P5    P5    AVSS 1f
C_wire_P6    P6    AVSS 1f
C_wire_P7    P7    AVSS 1f
C_wire_VFD   VFD   AVSS 3f
C_wire_VRF   VRF   AVSS 1f

.ends bias
