powder-lag preamp gain, high-pass corner and operating point
* ----------------------------------------------------------------------------
* gain.sp                          preamp gain at 150 Hz, both channels
* ----------------------------------------------------------------------------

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
let vref_v = v(xdut.vref)
let vcmp_v = v(xdut.vcmp)
let tail_vsd_a_mv = 1e3 * (v(avdd) - v(xdut.xpre.xpa_xota_cs))
let tail_vsd_b_mv = 1e3 * (v(avdd) - v(xdut.xpre.xpb_xota_cs))
print out_dc_a_mv out_dc_b_mv vref_v vcmp_v tail_vsd_a_mv tail_vsd_b_mv
let out_dc_mv = out_dc_a_mv
print out_dc_mv
let out_dc_mv = out_dc_b_mv
print out_dc_mv

ac dec 20 1e-4 1e6
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(xdut.outa) v(mic_a) v(xdut.outb) v(mic_b)
let gain_a = vdb(xdut.outa) - vdb(mic_a)
let gain_b = vdb(xdut.outb) - vdb(mic_b)
meas ac gain_a_db find gain_a at=150
meas ac gain_b_db find gain_b at=150
let level_a = gain_a_db - 3
let level_b = gain_b_db - 3
meas ac corner_a_hz when gain_a = $&level_a rise=1
meas ac corner_b_hz when gain_b = $&level_b rise=1
meas ac bandwidth_a_hz when gain_a = $&level_a fall=1 from=1e3
meas ac bandwidth_b_hz when gain_b = $&level_b fall=1 from=1e3

* one figure per channel, both judged
let gain_db = gain_a_db
print gain_db
let gain_db = gain_b_db
print gain_db
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
