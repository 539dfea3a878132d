powder-lag supply ripple and step at the preamp outputs
* ----------------------------------------------------------------------------
* supply.sp                        AVDD ripple, then a 50 mV drop
* ----------------------------------------------------------------------------
* AVDD carries 5 mVpp of 100 Hz ripple for two periods, then drops 50 mV in
* 10 us, as it does when a core wakes. Both outputs are read against VCMP.
* The comparators load the outputs with the clock held low.

.include ../spice/powder_lag.spice

.param release = 100u
.param ripple  = 1m
.param step    = 22m

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD_DC 0      PWL(0 {vdd} {step} {vdd} {step + 10u} {vdd - 0.05})
Vripple AVDD   AVDD_DC SIN(0 2.5m 100 {ripple} 0 0) 
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       0
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       0
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
tran 1u 24m 0 5u
wrdata supply.txt v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
