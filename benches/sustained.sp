powder-lag output level under a sustained loud tone
* ----------------------------------------------------------------------------
* sustained.sp                     0.5 s of 100 mVpp at 60 and 500 Hz
* ----------------------------------------------------------------------------
* The comparators load the outputs with the clock held low. Only the last
* 60 ms are written, because the figure is the output mean against VCMP over
* the last 50 ms of each channel's tone.
* The time step is held to 20 us. The mean drifts by a net current that
* every period leaves, and the step's error grows with that drift. On the
* extracted pair it read 0.07 mV above a 5 us run at tt (23.5 mV) and
* 0.23 mV above a 10 us run at ff_hot (155 mV), so a figure near the row's
* limit is read well within 0.1 mV.

.include ../spice/powder_lag.spice

.param release = 100u
.param tone_a  = 60
.param tone_b  = 500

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
Va      SRC_A  0       SIN(0 50m {tone_a} {release})
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       SIN(0 50m {tone_b} {release})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
tran 20u 500.1m 440m 20u
wrdata sustained.txt v(mic_a) v(mic_b) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
