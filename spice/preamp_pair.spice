* ----------------------------------------------------------------------------
* preamp_pair.spice        two matched preamps with shared reset driver
* ----------------------------------------------------------------------------
* PWA and PWB are the p-wells of the pseudo-resistors. They are ports so that
* the level above can attach their junctions, which extraction leaves out.

.subckt preamp_pair AVDD AVSS INA INB OUTA OUTB RST_N VBP VBPC VBN VBNC VREF VFD PWA PWB

* reset driver
* It only drives small switch gates. RST_N comes from the logic supply,
* which may sit 0.36 V under AVDD, so the pfet is long to hold its leakage.
XMIP   RST  RST_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=2    as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMIN   RST  RST_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input connect driver
* Slow pull-up, so the inputs reconnect only after the fast-start switches
* and the input clamps have opened.
XMDP   CONN RST  AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=4    as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMDN   CONN RST  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* charge dummy driver, RST inverted
XMBP   RSTB RST  AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMBN   RSTB RST  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ============================================================================
* Input hold
* ============================================================================
* In reset each preamp input is cut from its pin and clamped to AVSS, the
* mean of a microphone pin, so the fast-start switch stores that mean and
* not the value that a tone has at the release. The clamps open with the
* fast-start switches and the inputs reconnect a few nanoseconds later. A
* swept switch across the pseudo-resistor cannot do this, because the whole
* output swing across it makes it rectify.

* input series switches, about 400 Ohm
* Their noise and delay are negligible beside the 1 kOhm source.
XMCA   INA  CONN PA   AVSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 as=0.58   ad=0.58   ps=4.58 pd=4.58
XMCB   INB  CONN PB   AVSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 as=0.58   ad=0.58   ps=4.58 pd=4.58
* input clamps
XMGA   PA   RST  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMGB   PB   RST  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ============================================================================
* Channels
* ============================================================================

XPA    AVDD AVSS PA  OUTA RST RSTB VBP VBPC VBN VBNC VREF VFD PWA preamp
XPB    AVDD AVSS PB  OUTB RST RSTB VBP VBPC VBN VBNC VREF VFD PWB preamp

.ends preamp_pair
