powder-lag recovery from a release of RST_N during sound
* ----------------------------------------------------------------------------
* release.sp                       release at the peak of two tones
* ----------------------------------------------------------------------------
* Two cases, each a reference run and a release run. Case 1 has 100 mVpp at
* 60 Hz on MIC_A and 20 mVpp at 150 Hz on MIC_B, case 2 the reverse. Both
* tones are cosines. In the release run RST_N rises at 1/30 s, the first
* common positive peak after a whole period of each. The reference run
* releases RST_N at 1 us with its inputs quiet, as the pins are meant to be
* at a release, and its tones start at 2 us at their peak. Both runs release
* the same charge from the fast-start switches, so they differ only by the
* sound present in reset. Both runs last 140 ms after the tones reach the
* preamps, because from that instant the output mean under a loud tone
* drifts, by about 0.12 V/s at ff_hot. A last short run releases RST_N at
* 300 us with both pins quiet, for the step that the fast-start switches
* leave on the outputs. The comparators load the outputs with the clock held
* low.

.include ../spice/powder_lag.spice

.param release = {1 / 30}
.param held    = 0
.param amp_a   = 50m
.param amp_b   = 10m
.param tone_a  = 60
.param tone_b  = 150

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {(1 - held) * release + held * 1u} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
* In the reference run a step cancels the cosine until 2 us and a ramp of
* 1 us lets it in, so the operating point and the release see a quiet input.
Va      TONE_A 0       SIN(0 {amp_a} {tone_a} 0 0 90)
Vsa     SRC_A  TONE_A  PULSE({-held * amp_a} 0 {held * 2u} 1u 1u 1 2)
Ra      SRC_A  MIC_A   1k
Vb      TONE_B 0       SIN(0 {amp_b} {tone_b} 0 0 90)
Vsb     SRC_B  TONE_B  PULSE({-held * amp_b} 0 {held * 2u} 1u 1u 1 2)
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)

* case 1, reference and release
alterparam held = 1
reset
tran 25u 140m 0 25u
wrdata reference_1.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
alterparam held = 0
reset
tran 25u 173.4m 0 25u
wrdata release_1.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)

* case 2, tones swapped
alterparam tone_a = 150
alterparam tone_b = 60
alterparam held = 1
reset
tran 25u 140m 0 25u
wrdata reference_2.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
alterparam held = 0
reset
tran 25u 173.4m 0 25u
wrdata release_2.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)

* quiet release, step of the fast-start switches
alterparam amp_a = 0
alterparam amp_b = 0
alterparam release = 300u
reset
tran 1u 0.8m 0 1u
wrdata step.txt v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
