powder-lag input-referred offset of each channel
* ----------------------------------------------------------------------------
* offset.sp                        trip point of preamp and comparator
* ----------------------------------------------------------------------------
* RST_N is held low for 400 us with the inputs at 0 V and the clock stopped,
* and then released, so the preamps keep 0 V as their zero. The operating
* point of some mismatch samples at ss_cold is found only by the transient
* fallback, which starts the bias from zero current, and the hold lets it
* settle. Still with the clock stopped, both inputs then move to the low end
* of the ramp, then ramp up and back
* while the comparators decide on every rising edge. The trip point is the
* mean of the rising and falling ones. The ramp rises 0.47 mV and falls
* 0.48 mV a clock period, so the falling ramp is read between the levels of
* the rising one. The trips lie within about +-2.5 mV with kickback
* hysteresis, and a trip outside the +-3.6 mV ramp makes the reading fail.

.include ../spice/powder_lag.spice

* ----------------------------------------------------------------------------
* Accuracy
* ----------------------------------------------------------------------------
* Under the default tolerances the trip point at tt reads 1.3 mV
* (input-referred) lower than under reltol 1e-4. The error is in the time
* step control, so trtol is cut tenfold instead. Under reltol 1e-4 the
* released operating point at ss_cold does not converge, even from a nodeset
* at the solution, and the transient fallback leaves the bias off. With
* trtol 0.7 every trip point of six mismatch samples at tt reads as under
* reltol 1e-4.

.option trtol=0.7

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* The ramp starts on the first clock edge, and the tran line below stops 10 us
* after its end.

.param release = 400u
.param start  = {release + 60u}
.param turn   = {start + 309u}
.param finish = {start + 610u}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       PULSE(0 {dvdd} {start} 100n 100n 9.9u 20u)
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       PWL(0 0 {release + 10u} 0 {start} -3.647m {turn} 3.624m {finish} -3.6m)
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       PWL(0 0 {release + 10u} 0 {start} -3.647m {turn} 3.624m {finish} -3.6m)
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
tran 1u 1080u 0 2u
wrdata offset.txt v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
