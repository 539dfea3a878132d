* ----------------------------------------------------------------------------
* powder_lag.spice                analog front end, top level
* ----------------------------------------------------------------------------
* The leaf cells (bias, testmux, preamp_pair, preamp_wells, comparator) come from their own
* files, which the sign-off tool supplies to every bench.

.subckt powder_lag AVDD AVSS IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B

Xmux   AVDD AVSS TEST MIC_A MIC_B INA INB                           testmux
Xbias  AVDD AVSS IREF VBP VBPC VBN VBNC VREF VCMP VFD               bias
Xpre   AVDD AVSS INA INB OUTA OUTB RST_N VBP VBPC VBN VBNC VREF
+      VFD PWA PWB                                            preamp_pair
Xwells AVSS VREF PWA PWB                                           preamp_wells
Xcmpa  AVDD AVSS CLK OUTA VCMP SIGN_A                               comparator
Xcmpb  AVDD AVSS CLK OUTB VCMP SIGN_B                               comparator

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Bias lines run across the whole front end, so they carry the most.

C_wire_INA   INA   AVSS 5f
C_wire_INB   INB   AVSS 5f
C_wire_OUTA  OUTA  AVSS 5f
C_wire_OUTB  OUTB  AVSS 5f
C_wire_VBP   VBP   AVSS 10f
C_wire_VBPC  VBPC  AVSS 10f
C_wire_VBN   VBN   AVSS 10f
C_wire_VBNC  VBNC  AVSS 10f
C_wire_VREF  VREF  AVSS 10f
C_wire_VCMP  VCMP  AVSS 10f
C_wire_CLK   CLK   AVSS 10f
C_wire_RST_N RST_N AVSS 10f
C_wire_SIGNA SIGN_A AVSS 5f
C_wire_SIGNB SIGN_B AVSS 5f

.ends powder_lag
