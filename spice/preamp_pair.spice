* ----------------------------------------------------------------------------
* preamp_pair.spice        two matched preamps with shared reset driver
* ----------------------------------------------------------------------------
* NWA and NWB are the n-wells of the pseudo-resistors. They are ports so that
* the level above can attach their junctions, which extraction leaves out.

.subckt preamp_pair AVDD AVSS INA INB OUTA OUTB RST_N VBP VBPC VBN VBNC VREF NWA PWA NWB PWB

* reset driver
* Minimum inverter, it only drives two switch gates.
XMIP   RST  RST_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMIN   RST  RST_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* channels
XPA    AVDD AVSS INA OUTA RST VBP VBPC VBN VBNC VREF NWA PWA preamp
XPB    AVDD AVSS INB OUTB RST VBP VBPC VBN VBNC VREF NWB PWB preamp

* wire load estimate, removed after extraction
C_wire_RST   RST   AVSS 5f
C_wire_RST_N RST_N AVSS 2f
C_wire_VREF  VREF  AVSS 5f
C_wire_VBP   VBP   AVSS 5f
C_wire_VBPC  VBPC  AVSS 5f
C_wire_VBN   VBN   AVSS 5f
C_wire_VBNC  VBNC  AVSS 5f

.ends preamp_pair
