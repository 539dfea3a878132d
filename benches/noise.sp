powder-lag preamp input-referred noise, 60 to 500 Hz
* ----------------------------------------------------------------------------
* noise.sp                         input noise of each channel
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is the .noise estimate of
* the front end held static, comparators idle with the clock low.

* ngspice's .noise does not run under KLU, which the other benches use.
.option sparse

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
op
let out_dc_a_mv = 1e3 * (v(xdut.outa) - v(xdut.vcmp))
let out_dc_b_mv = 1e3 * (v(xdut.outb) - v(xdut.vcmp))
print out_dc_a_mv out_dc_b_mv

* channel A, then B, each against its comparator reference
noise v(xdut.outa, xdut.vcmp) Va dec 20 60 500
setplot noise2
let noise_uvrms = 1e6 * inoise_total
print noise_uvrms
setplot op1
noise v(xdut.outb, xdut.vcmp) Vb dec 20 60 500
setplot noise4
let noise_uvrms = 1e6 * inoise_total
print noise_uvrms

* share of the shared references, channel A output referred by the gain
setplot op1
noise v(xdut.vcmp) Va dec 20 60 500
setplot noise6
let vcmp_uvrms = 1e6 * onoise_total
print vcmp_uvrms
setplot op1
noise v(xdut.vref) Va dec 20 60 500
setplot noise8
let vref_uvrms = 1e6 * onoise_total
print vref_uvrms
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
