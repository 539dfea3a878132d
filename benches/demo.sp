powder-lag demo, code settling in test mode
* ----------------------------------------------------------------------------
* demo.sp                          test mode, 397 Hz, PDEL = +10, G = 1, 10 ms
* ----------------------------------------------------------------------------
* The lock bench cut to 10 ms, where the code has just reached 10 at tt. The
* transient stops at every millisecond to print the code, so a reader sees
* the loop settle while the run goes on.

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

.csparam threshold = {dvdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
esave none

* code at every millisecond
let ms = 0
stop when time > 1m
tran 1u 10m 0 2u
while ms < 10
  let ms = ms + 1
  let last = length(time) - 1
  let code = (v(code0)[last] gt threshold) + 2 * (v(code1)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
  let code = code + 8 * (v(code3)[last] gt threshold) + 16 * (v(code4)[last] gt threshold) + 32 * (v(code5)[last] gt threshold)
  let code = code + 64 * (v(code6)[last] gt threshold) - 128 * (v(code7)[last] gt threshold)
  echo "demo: $&ms ms of 10 simulated, CODE $&code"
  if ms < 10
    let mark = (ms + 1) * 1m
    delete all
    stop when time > $&mark
    resume
  end
end

wrdata demo.txt v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
shell python3 $ROOT/tools/bench_cpu.py --ngspice
.endc
.end
