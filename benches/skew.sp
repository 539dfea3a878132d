powder-lag channel skew at 150 Hz, 20 mVpp
* ----------------------------------------------------------------------------
* skew.sp                          delay mismatch between the channels
* ----------------------------------------------------------------------------
* Both microphones carry the same tone from their own 1 kOhm sources. RST_N
* is held low for 400 us, because the operating point of some mismatch
* samples at ss_cold is found only by the transient fallback, which starts
* the bias from zero current. The tone starts at the release, its first
* 0.5 ms is not read, and the record ends after one output edge of each
* sense.
* The comparators load the outputs with the clock held low: a clocked run
* takes thirty times as long, and their kickback is read by the offset bench.

.include ../spice/powder_lag.spice

.param release = 400u
.param tone    = 150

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
Va      SRC_A  0       SIN(0 10m {tone} {release})
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       SIN(0 10m {tone} {release})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
tran 1u 7.6m 0 10u
wrdata skew.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
