powder-lag channel skew at 60 Hz by transient
* ----------------------------------------------------------------------------
* band_check.sp                    60 Hz skew from zero crossings
* ----------------------------------------------------------------------------
* The transient counterpart of the band bench at 60 Hz, run by
* tools/band_check.py on mismatch samples of that bench. Both pins carry
* 20 mVpp from their own 1 kOhm sources, started at the release of RST_N
* after 400 us as in the skew bench. The record runs 0.5 s from the release,
* about five high-pass time constants at ff_hot, and only its last 120 ms
* are written. The comparators load the outputs with the clock held low.

.include ../spice/powder_lag.spice

.param release = 400u
.param tone    = 60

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
tran 10u 500.4m 380.4m 10u
wrdata band_check.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
