powder-lag preamp loop gain and phase margin
* ----------------------------------------------------------------------------
* loop.sp                          preamp stability, both channels
* ----------------------------------------------------------------------------
* The loop gain is taken from the closed-loop response, T = (H/H0)/(1 - H/H0)
* with H0 the response at 1 kHz, so the preamp runs with its own feedback
* network and comparator load and no probe enters the loop.

.include ../spice/powder_lag.spice

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       {dvdd}
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       DC 0 AC 1
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       DC 0 AC 1
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_dc_a_mv = 1e3 * (v(xdut.outa) - v(xdut.vcmp))
let out_dc_b_mv = 1e3 * (v(xdut.outb) - v(xdut.vcmp))
print out_dc_a_mv out_dc_b_mv
ac dec 100 100 100e6
wrdata loop.txt v(xdut.outa) v(mic_a) v(xdut.outb) v(mic_b)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
