powder-lag whole circuit in test mode, lock to the programmed delay
* ----------------------------------------------------------------------------
* lock.sp                          test mode, 397 Hz, PDEL = +10, G = 1
* ----------------------------------------------------------------------------
* TEST routes MIC_A to both preamps, and the loop logic, run through d_cosim,
* adds PDEL to chain B. The tone starts at the release of RST_N. 397 Hz keeps
* the crossings from falling at one point between samples, as 400 Hz would.
* MIC_A is fed through 10 kOhm, the tester pin's impedance.

.include ../spice/powder_lag.spice
.include clock.spice

.param release = 100u
.param tone    = 397

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

Vavdd   AVDD   0       {vdd}
Iref    IREF   0       100n
Vrst    RST_S  0       PULSE(0 {dvdd} {release} 100n 100n 1 2)
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       {dvdd}
Rtest   TEST_S TEST    1k
Xclk    CLK            clock_source delay=10u
Va      SRC_A  0       SIN(0 10m {tone} {release})
Ra      SRC_A  MIC_A   10k
Vb      SRC_B  0       0
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

* ----------------------------------------------------------------------------
* Loop logic
* ----------------------------------------------------------------------------
* PDEL = 01010 (+10) and GSEL = 00 (G = 1). Node lists start at the top bit.

Vlow    LOW    0       0
Vhigh   HIGH   0       {dvdd}

Abridge [CLK RST_N TEST LOW HIGH LOW HIGH LOW LOW LOW SIGN_A SIGN_B]
+       [d_clk d_rst_n d_test d_pdel4 d_pdel3 d_pdel2 d_pdel1 d_pdel0 d_gsel1 d_gsel0 d_sign_a d_sign_b] logic_in
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

Aloop   [d_clk d_rst_n d_test d_pdel4 d_pdel3 d_pdel2 d_pdel1 d_pdel0 d_gsel1 d_gsel0 d_sign_a d_sign_b]
+       [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+        d_acc9 d_acc8 d_acc7 d_acc6 d_acc5 d_acc4 d_acc3 d_acc2 d_acc1 d_acc0] loop
.model loop d_cosim simulation="$ROOT/build/pcc_cosim.so"

Aout    [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+        d_acc9 d_acc8 d_acc7 d_acc6 d_acc5 d_acc4 d_acc3 d_acc2 d_acc1 d_acc0]
+       [code7 code6 code5 code4 code3 code2 code1 code0
+        acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={dvdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
esave none
tran 1u 14.1m 0 2u
wrdata lock.txt v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
