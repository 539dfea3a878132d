* ----------------------------------------------------------------------------
* testmux.spice                   input test multiplexer
* ----------------------------------------------------------------------------

.subckt testmux AVDD AVSS TEST MIC_A MIC_B OUT_A OUT_B

* ----------------------------------------------------------------------------
* Break-before-make control
* ----------------------------------------------------------------------------
* TEST_DLY lags TEST by two slow inverters. The test gate opens only when
* both agree on 1 and the normal gate only when both agree on 0, so the two
* gates of channel B are never on together.

* delay pair
XMD1P  DLY_B   TEST    AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=0.5  L=4    as=0.145 ad=0.145 ps=1.58 pd=1.58  $ long L sets about 20 ns of delay
XMD1N  DLY_B   TEST    AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5  L=4    as=0.145 ad=0.145 ps=1.58 pd=1.58
XMD2P  TEST_DLY DLY_B  AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=0.5  L=4    as=0.145 ad=0.145 ps=1.58 pd=1.58  $ second stage restores polarity
XMD2N  TEST_DLY DLY_B  AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5  L=4    as=0.145 ad=0.145 ps=1.58 pd=1.58

* test enable, NAND of TEST and TEST_DLY
XMA1P  EN_T_B  TEST     AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1  as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long, TEST high can sit 0.36 V under AVDD
XMA2P  EN_T_B  TEST_DLY AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=1   L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA1N  EN_T_B  TEST     NA    AVSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, twice the inverter width
XMA2N  NA      TEST_DLY AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMAIP  EN_T    EN_T_B   AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=1   L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum inverter
XMAIN  EN_T    EN_T_B   AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* normal enable, NOR of TEST and TEST_DLY
XMO1P  NO      TEST     AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ stacked, twice the inverter width
XMO2P  EN_N    TEST_DLY NO    AVDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO1N  EN_N    TEST     AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
XMO2N  EN_N    TEST_DLY AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMOIP  EN_N_B  EN_N     AVDD  AVDD  sky130_fd_pr__pfet_01v8 W=1   L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum inverter
XMOIN  EN_N_B  EN_N     AVSS  AVSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------
* The inputs idle at 0 V, and over the whole input range of +-50 mV only the
* nfet conducts (under 1 kOhm at ss_cold). The pfet is off there. It keeps
* the gate conducting for inputs beyond the pin's range, and its junctions
* load both channels alike. Channel A passes an always-on gate of the same
* size, so both channels see the same series resistance and junction load.

XMAN   MIC_A   AVDD     OUT_A AVSS  sky130_fd_pr__nfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ dummy for channel A, always on
XMAP   MIC_A   AVSS     OUT_A AVDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNN   MIC_B   EN_N     OUT_B AVSS  sky130_fd_pr__nfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ normal path, same size as the dummy
XMNP   MIC_B   EN_N_B   OUT_B AVDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMTN   MIC_A   EN_T     OUT_B AVSS  sky130_fd_pr__nfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ test path, same size as the dummy
XMTP   MIC_A   EN_T_B   OUT_B AVDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

C_wire_DLY_B    DLY_B    AVSS 1f
C_wire_TEST_DLY TEST_DLY AVSS 1f
C_wire_NA       NA       AVSS 0.5f
C_wire_NO       NO       AVSS 0.5f
C_wire_EN_T_B   EN_T_B   AVSS 2f
C_wire_EN_T     EN_T     AVSS 2f
C_wire_EN_N     EN_N     AVSS 2f
C_wire_EN_N_B   EN_N_B   AVSS 2f
C_wire_MIC_A    MIC_A    AVSS 5f
C_wire_MIC_B    MIC_B    AVSS 5f
C_wire_OUT_A    OUT_A    AVSS 3f
C_wire_OUT_B    OUT_B    AVSS 3f

.ends testmux
