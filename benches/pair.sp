powder-lag preamp pair gain, extracted layout
* ----------------------------------------------------------------------------
* pair.sp                          gain of the drawn pair at 150 Hz
* ----------------------------------------------------------------------------
* The pair runs alone, fed by the bias block, with its well junctions and a
* comparator on each output as in the front end.

.include ../spice/bias.spice
.include ../spice/preamp_wells.spice
.include ../spice/comparator.spice

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       {dvdd}
Rrst    RST_S  RST_N   1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       DC 0 AC 1
Ra      SRC_A  INA     1k
Vb      SRC_B  0       DC 0 AC 1
Rb      SRC_B  INB     1k

Xbias   AVDD 0 IREF VBP VBPC VBN VBNC VREF VCMP VFD                   bias
Xpair   AVDD 0 INA INB OUTA OUTB RST_N VBP VBPC VBN VBNC VREF
+       VFD PWA PWB                                                   preamp_pair
Xwells  0 VREF PWA PWB                                                preamp_wells
Xcmpa   AVDD 0 CLK OUTA VCMP SIGN_A                                   comparator
Xcmpb   AVDD 0 CLK OUTB VCMP SIGN_B                                   comparator
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
op
let out_dc_a_mv = 1e3 * (v(outa) - v(vcmp))
let out_dc_b_mv = 1e3 * (v(outb) - v(vcmp))
print out_dc_a_mv out_dc_b_mv

ac dec 20 1 1e4
let gain_a = vdb(outa) - vdb(ina)
let gain_b = vdb(outb) - vdb(inb)
meas ac gain_a_db find gain_a at=150
meas ac gain_b_db find gain_b at=150

* one figure per channel, both judged
let gain_db = gain_a_db
print gain_db
let gain_db = gain_b_db
print gain_db
let gain_match_db = gain_a_db - gain_b_db
print gain_match_db
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
