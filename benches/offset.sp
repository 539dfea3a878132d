powder-lag input-referred offset of each channel
* ----------------------------------------------------------------------------
* offset.sp                        trip point of preamp and comparator
* ----------------------------------------------------------------------------
* RST_N is released with the inputs at 0 V, which the preamps keep as their
* zero. Both inputs then ramp to -6 mV, up to +6 mV and back, about 0.47 mV
* a clock period, and the comparators decide on every rising edge. The trip
* point is the mean of the rising and falling ones. The turn at +6 mV falls
* half a clock period off the edges, so the falling ramp is read between the
* levels of the rising one. Under the default reltol the trip point at tt
* reads 1.3 mV (input-referred) lower than under 1e-4, where Gear and
* trapezoidal runs agree within 0.02 mV, so this bench sets 1e-4.

.include ../spice/powder_lag.spice

* At ss_cold the operating point under reltol 1e-4 falls back to a transient
* one that starts the bias from zero current, so reset is held 400 us.
.param release = 400u

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       PULSE(0 {dvdd} 10u 100n 100n 9.9u 20u)
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       PWL(0 0 {release} 0 {release + 0.25m} -6m {release + 0.76m} 6m {release + 1.26m} -6m)
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       PWL(0 0 {release} 0 {release + 0.25m} -6m {release + 0.76m} 6m {release + 1.26m} -6m)
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
tran 1u 1.67m 0 2u
wrdata offset.txt v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
.endc
.end
