powder-lag input-referred offset of each channel
* ----------------------------------------------------------------------------
* offset.sp                        trip point of preamp and comparator
* ----------------------------------------------------------------------------
* RST_N is held low for 400 us with the inputs at 0 V and the clock stopped,
* and then released, so the preamps keep 0 V as their zero. The operating
* point of some mismatch samples at ss_cold is found only by the transient
* fallback, which starts the bias from zero current, and the hold lets it
* settle. The clock then starts, and each channel's input is searched by
* successive approximation. After each decision the input moves up if the
* channel's sign is high (input below its trip) and down if it is low, 2 us
* after the rising edge, by 2 mV on the first edge and half as much on each
* next one. After eight edges the input lies within 16 uV of the trip point,
* or within the kickback hysteresis of it, and the search reaches +-3.98 mV.
* Every edge costs about 150 time steps, and a ramp of the same resolution
* would take hundreds of edges.

.include ../spice/powder_lag.spice
.include clock.spice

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
* Search
* ----------------------------------------------------------------------------
* Each input is the voltage of a 1 nF integrator, which a current of
* rate times (2 SIGN / DVDD - 1) charges for 1 us after each decision.

.param release = 400u
.param start   = {release + 60u}
.param rate    = {1n * 2m / 1u}

Vstep   STEP   0       PWL(0 0
+       {start + 2u} 0 {start + 2.1u} {rate / 1} {start + 3u} {rate / 1} {start + 3.1u} 0
+       {start + 22u} 0 {start + 22.1u} {rate / 2} {start + 23u} {rate / 2} {start + 23.1u} 0
+       {start + 42u} 0 {start + 42.1u} {rate / 4} {start + 43u} {rate / 4} {start + 43.1u} 0
+       {start + 62u} 0 {start + 62.1u} {rate / 8} {start + 63u} {rate / 8} {start + 63.1u} 0
+       {start + 82u} 0 {start + 82.1u} {rate / 16} {start + 83u} {rate / 16} {start + 83.1u} 0
+       {start + 102u} 0 {start + 102.1u} {rate / 32} {start + 103u} {rate / 32} {start + 103.1u} 0
+       {start + 122u} 0 {start + 122.1u} {rate / 64} {start + 123u} {rate / 64} {start + 123.1u} 0
+       {start + 142u} 0 {start + 142.1u} {rate / 128} {start + 143u} {rate / 128} {start + 143.1u} 0)

Bsa     0      LEVEL_A I = V(STEP) * (2 * V(SIGN_A) / {dvdd} - 1)
Csa     LEVEL_A 0      1n
Rsa     LEVEL_A 0      1T
Bsb     0      LEVEL_B I = V(STEP) * (2 * V(SIGN_B) / {dvdd} - 1)
Csb     LEVEL_B 0      1n
Rsb     LEVEL_B 0      1T

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Xclk    CLK            clock_source delay={start}
Ea      SRC_A  0       LEVEL_A 0 1
Ra      SRC_A  MIC_A   1k
Eb      SRC_B  0       LEVEL_B 0 1
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
tran 1u 619u 0 2u
wrdata offset.txt v(clk) v(mic_a) v(mic_b) v(sign_a) v(sign_b)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
