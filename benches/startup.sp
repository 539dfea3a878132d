powder-lag start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp                       bias and preamp start-up, inputs at rest
* ----------------------------------------------------------------------------
* Both supplies and the reference current ramp in 10 us, the clock runs from
* the start, and RST_N is released 1 ms after the ramp. The outputs settle
* within about 0.2 ms. The record stops 1.5 ms after the release, because every
* clock edge costs about 150 time steps. Later the outputs only creep, with
* the high-pass time constant of 90 ms or more, toward their operating point,
* which lies within 2 mV of the reference (row output_dc).

.include ../spice/powder_lag.spice
.include clock.spice

.param ramp    = 10u
.param release = {ramp + 1m}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       PWL(0 0 {ramp} {vdd})
Iref    IREF   0       PWL(0 0 {ramp} 100n)
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Xclk    CLK            clock_source delay={ramp + 10u}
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
save v(clk) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
tran 1u 2.51m 0 5u uic
wrdata startup.txt v(clk) v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
