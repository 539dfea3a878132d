* ----------------------------------------------------------------------------
* ota.spice                current-mirror OTA with pfet input pair
* ----------------------------------------------------------------------------

.subckt ota AVDD AVSS INP INN OUT VBP VBPC VBNC

* tail, 0.5 uA
* Five times the master's width at its length. It runs 4.4 to 4.7 times the
* master's current over the corners, because its drain sits far below the
* master's, and keeps about 0.3 V of drain headroom at ss_cold.
XMT   CS    VBP   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=62.5 L=8  as=18.125 ad=18.125 ps=125.58 pd=125.58

* input pair, n-well at the common source
* 40 um2 each for flicker noise and offset, W/L 40 keeps Vsg low at ss_cold
XM1   N1    INN   CS    CS    sky130_fd_pr__pfet_01v8 W=40   L=1  as=11.6   ad=11.6   ps=80.58  pd=80.58
XM2   N2    INP   CS    CS    sky130_fd_pr__pfet_01v8 W=40   L=1  as=11.6   ad=11.6   ps=80.58  pd=80.58

* nfet mirror, ratio 1:2
* 100 um2 loads for flicker noise and offset
XM3   N1    N1    AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=20   L=5  as=5.8    ad=5.8    ps=40.58  pd=40.58
XM4   N2    N2    AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=20   L=5  as=5.8    ad=5.8    ps=40.58  pd=40.58
* twice the loads for B = 2
XM5   D5    N1    AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=40   L=5  as=11.6   ad=11.6   ps=80.58  pd=80.58
XM6   D6    N2    AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=40   L=5  as=11.6   ad=11.6   ps=80.58  pd=80.58

* nfet cascodes
* wide and short for a low saturation voltage at 0.5 uA
XM5C  X     VBNC  D5    AVSS  sky130_fd_pr__nfet_01v8 W=10   L=1  as=2.9    ad=2.9    ps=20.58  pd=20.58
XM6C  OUT   VBNC  D6    AVSS  sky130_fd_pr__nfet_01v8 W=10   L=1  as=2.9    ad=2.9    ps=20.58  pd=20.58

* pfet mirror, low-voltage cascode
* 100 um2 for offset, near the density of the bias units
XM7   D7    X     AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=25   L=4  as=7.25   ad=7.25   ps=50.58  pd=50.58
XM8   D8    X     AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=25   L=4  as=7.25   ad=7.25   ps=50.58  pd=50.58
* ten bias cascodes wide, so VBPC sets the same drain voltage on XM7 and XM8
XM7C  X     VBPC  D7    AVDD  sky130_fd_pr__pfet_01v8 W=62.5 L=1  as=18.125 ad=18.125 ps=125.58 pd=125.58
XM8C  OUT   VBPC  D8    AVDD  sky130_fd_pr__pfet_01v8 W=62.5 L=1  as=18.125 ad=18.125 ps=125.58 pd=125.58

.ends ota
