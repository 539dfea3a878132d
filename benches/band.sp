powder-lag channel skew at the band edges, 60 and 500 Hz
* ----------------------------------------------------------------------------
* band.sp                          phase delay of each channel by AC
* ----------------------------------------------------------------------------
* Each channel's phase delay is read from its own pin to its output at the
* released operating point, so one short sweep holds both band edges. The
* comparators load the outputs with the clock held low.
* At ss_cold the operating point of every mismatch sample is found only by
* gmin stepping, and for a few samples it fails, whatever the step, so that
* ngspice falls back to a transient operating point with the bias off. The
* gain of the sweep is therefore checked, and a lost operating point is
* searched again in gmin steps of 2 rather than 10, which failed on other
* samples. Checking the sweep rather than a separate operating point saves
* one gmin search a run.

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

* ngspice leaves out the end point of a two-point linear sweep
ac lin 3 60 500

* a lost operating point shows as a gain far under 10, and is searched again
let lost = vm(xdut.outa)[1] lt 5 or vm(xdut.outb)[1] lt 5
if lost
  option gminfactor=2
  ac lin 3 60 500
end
wrdata band.txt v(xdut.outa) v(mic_a) v(xdut.outb) v(mic_b)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
