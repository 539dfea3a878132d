powder-lag output level after a loud burst
* ----------------------------------------------------------------------------
* burst.sp                         100 mVpp at 60 Hz, then 5 mVpp
* ----------------------------------------------------------------------------
* Three periods of a 100 mVpp tone are followed by two of 5 mVpp. The mean
* of each output against VCMP over the last period must stay well inside the
* quiet tone's swing of about 25 mV, or the comparators stop toggling. The
* comparators load the outputs with the clock held low.

.include ../spice/powder_lag.spice

.param release = 100u
.param tone    = 60
.param loud    = {3 / tone}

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
* The loud tone is cancelled after three periods by its own copy inverted.
Vloud_a LOUD_A 0       SIN(0 50m {tone} {release})
Vstop_a STOP_A LOUD_A  SIN(0 -50m {tone} {release + loud})
Vsoft_a SRC_A  STOP_A  SIN(0 2.5m {tone} {release + loud})
Ra      SRC_A  MIC_A   1k
Vloud_b LOUD_B 0       SIN(0 50m {tone} {release})
Vstop_b STOP_B LOUD_B  SIN(0 -50m {tone} {release + loud})
Vsoft_b SRC_B  STOP_B  SIN(0 2.5m {tone} {release + loud})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
tran 1u 83.4m 0 10u
wrdata burst.txt v(xdut.outa) v(xdut.outb) v(xdut.vcmp)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
