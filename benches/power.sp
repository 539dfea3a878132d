powder-lag analog supply power
* ----------------------------------------------------------------------------
* power.sp                         front end power, clock and tone running
* ----------------------------------------------------------------------------
* The reference current drawn at IREF comes from AVDD, so it is counted.

.include ../spice/powder_lag.spice
.include clock.spice

.param release = 100u

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Xclk    CLK            clock_source delay=10u
Va      SRC_A  0       SIN(0 10m 150 {release})
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       SIN(0 10m 150 {release})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
save v(avdd) i(vavdd)
tran 1u 2m 0 2u
let supply_power = -v(avdd) * i(vavdd)
meas tran power_w avg supply_power from=1m to=2m
let power_uw = 1e6 * power_w
print power_uw
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
