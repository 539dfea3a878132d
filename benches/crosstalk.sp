powder-lag delay of a quiet channel beside a loud one
* ----------------------------------------------------------------------------
* crosstalk.sp                     5 mVpp at 150 Hz beside 100 mVpp at 60 Hz
* ----------------------------------------------------------------------------
* Two cases, each a loud run and a reference run without the loud tone. Case
* 1 has the quiet tone on MIC_A and the loud one on MIC_B, case 2 the
* reverse. Both tones start at the release of RST_N. The delays are read
* over 1/30 s, a whole number of periods of both tones, from 31.77 ms on,
* where the first quiet output edge of the window lies a quarter period
* after its start. The comparators load the outputs with the clock held low.

.include ../spice/powder_lag.spice

.param release = 100u
.param amp_a   = 2.5m
.param amp_b   = 50m
.param tone_a  = 150
.param tone_b  = 60

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       SIN(0 {amp_a} {tone_a} {release})
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       SIN(0 {amp_b} {tone_b} {release})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)

* case 1, quiet channel A
tran 10u 65.2m 30m 10u
wrdata loud_1.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
alterparam amp_b = 0
reset
tran 10u 65.2m 30m 10u
wrdata reference_1.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)

* case 2, quiet channel B
alterparam amp_a = 50m
alterparam tone_a = 60
alterparam amp_b = 2.5m
alterparam tone_b = 150
reset
tran 10u 65.2m 30m 10u
wrdata loud_2.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
alterparam amp_a = 0
reset
tran 10u 65.2m 30m 10u
wrdata reference_2.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
