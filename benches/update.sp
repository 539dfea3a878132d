powder-lag whole circuit, net update toward the delay
* ----------------------------------------------------------------------------
* update.sp                        5 ms, 400 Hz, MIC_B 400 us late, G = 1
* ----------------------------------------------------------------------------
* The loop logic runs through d_cosim. RST_N preloads the code to 0, and both
* tones start at the release, MIC_B's 400 us later as a delayed copy.

.include ../spice/powder_lag.spice
.include clock.spice

.param release = 100u
.param tone    = 400
.param lag     = 400u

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
Va      SRC_A  0       SIN(0 10m {tone} {release})
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       SIN(0 10m {tone} {release + lag})
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f

* ----------------------------------------------------------------------------
* Loop logic
* ----------------------------------------------------------------------------
* PDEL = 0 and GSEL = 00 (G = 1). Node lists start at the top bit.

Vlow    LOW    0       0

Abridge [CLK RST_N TEST LOW LOW LOW LOW LOW LOW LOW SIGN_A SIGN_B]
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
save v(clk) v(acc9) v(acc8) v(acc7) v(acc6) v(acc5) v(acc4) v(acc3) v(acc2) v(acc1) v(acc0)
esave none
tran 1u 5.1m 0 2u
wrdata update.txt v(clk) v(acc9) v(acc8) v(acc7) v(acc6) v(acc5) v(acc4) v(acc3) v(acc2) v(acc1) v(acc0)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
