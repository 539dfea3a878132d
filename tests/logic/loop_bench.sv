`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// loop_bench.sv                self-checking bench of the delay loop
// ----------------------------------------------------------------------------

module loop_bench;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real TONE_HZ       = 150.0;
  localparam real TONE_VPP      = 0.1;
  localparam real SATURATE_US   = 3000.0;
  localparam real MODEL_STEP_US = 20.0;
  localparam time HALF_PERIOD   = 10us;
  localparam int  MEAN_CYCLES   = 1000;    // three periods of the tone
  localparam int  SETTLE_BASE   = 1000;
  localparam int  SETTLE_AFTER  = 1000;
  localparam int  HOLD_CYCLES   = 2000;
  localparam int  SHOWN         = 40;

  localparam real PI = 3.141592653589793;

  // --------------------------------------------------------------------------
  // Front end and loop
  // --------------------------------------------------------------------------

  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  logic              test  = 1'b1;
  logic signed [4:0] pdel  = '0;
  logic        [1:0] gsel  = 2'b00;
  real               mic_a = 0.0;
  real               mic_b = 0.0;
  logic              sign_a;
  logic              sign_b;
  logic signed [7:0] code;
  logic signed [9:0] acc;

  // One model step per clock period, because the comparators sample once a
  // period. The default step of 1 us made the bench twelve times slower.
  front_end_model #(
      .GAIN_DB    (20.0),
      .HIGHPASS_HZ(0.1),
      .DELAY_US   (2.5),
      .OFFSET_A_MV(0.0),
      .OFFSET_B_MV(0.0),
      .NOISE_UVRMS(0.0),
      .SEED       (1),
      .STEP_US    (MODEL_STEP_US)
  ) front_end (
      .mic_a (mic_a),
      .mic_b (mic_b),
      .clk   (clk),
      .test  (test),
      .sign_a(sign_a),
      .sign_b(sign_b)
  );

  pcc_loop loop (
      .clk   (clk),
      .rst_n (rst_n),
      .test  (test),
      .pdel  (pdel),
      .gsel  (gsel),
      .sign_a(sign_a),
      .sign_b(sign_b),
      .code  (code),
      .acc   (acc)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // --------------------------------------------------------------------------
  // Tone source
  // --------------------------------------------------------------------------
  // mic_a and mic_b change 1 us before each model step.

  real delay_us = 0.0;

  function automatic real tone(input real seconds);
    return 0.5 * TONE_VPP * $sin(2.0 * PI * TONE_HZ * seconds);
  endfunction

  initial begin
    #((MODEL_STEP_US - 1.0) * 1us);
    forever begin
      mic_a = tone($realtime * 1e-9);
      mic_b = tone($realtime * 1e-9 - delay_us * 1e-6);
      #(MODEL_STEP_US * 1us);
    end
  end

  // A new delay of mic_b is taken where the old and new waveforms meet,
  // because a step on a pin would leave an offset behind the model's
  // high-pass that decays over seconds.
  task automatic set_delay(input real new_us);
    real now_s;
    real centre_s;
    real meet_s;
    int  k;

    now_s    = $realtime * 1e-9 + 1e-6;
    centre_s = 0.5 * (delay_us + new_us) * 1e-6;
    k        = $ceil(((now_s - centre_s) * 4.0 * TONE_HZ - 1.0) / 2.0);
    meet_s   = centre_s + (2 * k + 1) / (4.0 * TONE_HZ);
    #((meet_s * 1e9 - $realtime) * 1ns);
    delay_us = new_us;
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int failures = 0;
  int runs     = 0;

  // Per-cycle checks can fail thousands of times, so only the first SHOWN
  // failures are printed.
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL  %0t  %s", $realtime, what);
      if (failures == SHOWN) $display("FAIL  further failures are counted, not shown");
    end
  endtask

  function automatic int gain_of(input logic [1:0] g);
    return g == 2'b00 ? 1 : g == 2'b01 ? 2 : 4;
  endfunction

  // code continuity, every change outside reset
  bit                tracking = 1'b0;
  logic signed [7:0] last_code;

  always @(code) begin
    if (tracking)
      check(int'(code) - int'(last_code) <= 1 && int'(last_code) - int'(code) <= 1,
            $sformatf("code jumped from %0d to %0d", last_code, code));
    last_code = code;
  end

  task automatic check_reset(input string where);
    check(code === 8'sd0, $sformatf("%s: code %0d in reset at G = %0d", where, code, gain_of(gsel)));
    check(acc === -10'sd2, $sformatf("%s: acc %0d in reset at G = %0d", where, acc, gain_of(gsel)));
  endtask

  // --------------------------------------------------------------------------
  // Run control
  // --------------------------------------------------------------------------

  logic [1:0] gsel_all  [4] = '{2'b00, 2'b01, 2'b10, 2'b11};
  logic [1:0] gsel_up   [3] = '{2'b01, 2'b11, 2'b00};
  logic [1:0] gsel_down [2] = '{2'b00, 2'b01};
  real        delays_us [4] = '{-250.0, -65.0, 40.0, 170.0};

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic restart(input logic [1:0] g);
    @(posedge clk);
    #3us;
    tracking = 1'b0;
    rst_n    = 1'b0;
    gsel     = g;
    #1ns check_reset("reset asserted");

    repeat (3) begin
      @(negedge clk);
      #1us check_reset("reset held");
    end

    @(posedge clk);
    #3us;
    rst_n    = 1'b1;
    tracking = 1'b1;
    runs++;
  endtask

  // About 1.5 times the loop's travel time from reset
  function automatic int settle_bound(input real target);
    int per_code;
    per_code = gsel == 2'b00 ? 240 : gsel == 2'b01 ? 500 : 960;
    return SETTLE_BASE + int'(per_code * (target < 0.0 ? -target : target));
  endfunction

  // Runs until the code first equals the target, then SETTLE_AFTER cycles
  // more
  task automatic settle(input int target);
    int count;
    count = 0;
    while (code !== 8'(target) && count < settle_bound(target)) begin
      @(posedge clk);
      count++;
    end
    cycles(SETTLE_AFTER);
  endtask

  // Mean code over MEAN_CYCLES, sampled between falling edges
  task automatic measure(output real mean, output int lowest, output int highest);
    int sum;

    sum     = 0;
    lowest  = 127;
    highest = -128;
    repeat (MEAN_CYCLES) begin
      @(posedge clk);
      check(!$isunknown(code), "code unknown while locked");
      sum    += code;
      lowest  = code < lowest ? code : lowest;
      highest = code > highest ? code : highest;
    end
    mean = real'(sum) / MEAN_CYCLES;
  endtask

  // Lock to a programmed delay. At G = 1 an odd delay toggles between it and
  // the next code up, so its mean reads half a code high.
  task automatic check_lock(input string name, input int target);
    real mean;
    int  lowest;
    int  highest;
    real error;

    measure(mean, lowest, highest);
    error = mean - target;
    $display("%-6s  G = %0d  target %4d  mean %8.3f  range %4d to %4d",
             name, gain_of(gsel), target, mean, lowest, highest);
    if (gsel == 2'b00 && target % 2 != 0) begin
      check(lowest >= target && highest <= target + 1,
            $sformatf("%s: G = 1, odd %0d reads %0d to %0d", name, target, lowest, highest));
      check(error >= -0.6 && error <= 0.6,
            $sformatf("%s: G = 1, odd %0d has mean %.3f", name, target, mean));
    end else begin
      check(error >= -0.1 && error <= 0.1,
            $sformatf("%s: G = %0d, %0d has mean %.3f", name, gain_of(gsel), target, mean));
    end
  endtask

  // Lock to the delay of mic_b, within one code
  task automatic check_delay();
    real mean;
    int  lowest;
    int  highest;
    real error;

    measure(mean, lowest, highest);
    error = mean - delay_us / 20.0;
    $display("delay   G = %0d  D %6.0f us  mean %8.3f  range %4d to %4d",
             gain_of(gsel), delay_us, mean, lowest, highest);
    check(error >= -1.0 && error <= 1.0,
          $sformatf("G = %0d, D = %.0f us: mean code %.3f", gain_of(gsel), delay_us, mean));
  endtask

  // Drives acc to one limit at G = 1, then holds it there at every GSEL
  task automatic check_limit(input int direction);
    int                limit;
    logic signed [7:0] end_code;
    int                count;

    limit = direction > 0 ? 511 : -512;
    restart(2'b00);
    count = 0;
    while (acc !== 10'(limit) && count < SETTLE_BASE + 240 * 128) begin
      @(posedge clk);
      count++;
      check(direction > 0 ? code >= -1 : code <= 0,
            $sformatf("code %0d on the way to acc %0d", code, limit));
    end
    $display("limit   G = 1  acc %4d after %0d cycles", acc, count);
    check(acc === 10'(limit), $sformatf("acc %0d never reached %0d", acc, limit));

    foreach (gsel_all[i]) begin
      @(posedge clk);
      #3us gsel = gsel_all[i];
      end_code = direction > 0 ? 8'sd127 : gsel == 2'b00 ? -8'sd127 : -8'sd128;
      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        check(code === end_code && acc === 10'(limit),
              $sformatf("G = %0d: code %0d and acc %0d at the limit, code %0d expected",
                        gain_of(gsel), code, acc, end_code));
      end
      $display("limit   G = %0d  acc %4d  code %4d after %0d cycles at GSEL %b",
               gain_of(gsel), acc, code, HOLD_CYCLES, gsel);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // Test-mode parts run first, with mic_b equal to mic_a, so that TEST can
  // fall without a step on channel B.

  initial begin
    // code in reset at every GSEL
    @(negedge clk);
    foreach (gsel_all[i]) begin
      gsel = gsel_all[i];
      @(negedge clk);
      #1us check_reset("first reset");
    end

    // programmed delay at every G
    for (int g = 0; g < 3; g++)
      for (int p = -16; p <= 15; p++) begin
        pdel = p;
        restart(g);
        settle(p);
        check_lock("pdel", p);
      end

    // GSEL changed while locked
    pdel = 7;
    restart(2'b00);
    settle(7);
    check_lock("gsel", 7);
    foreach (gsel_up[i]) begin
      @(posedge clk);
      #3us gsel = gsel_up[i];
      cycles(SETTLE_AFTER);
      check_lock("gsel", 7);
    end

    pdel = -6;
    restart(2'b10);
    settle(-6);
    check_lock("gsel", -6);
    foreach (gsel_down[i]) begin
      @(posedge clk);
      #3us gsel = gsel_down[i];
      cycles(SETTLE_AFTER);
      check_lock("gsel", -6);
    end

    // reset asserted while locked, just after a falling edge
    pdel = 12;
    restart(2'b01);
    settle(12);
    check_lock("reset", 12);
    @(negedge clk);
    #1ns;
    tracking = 1'b0;
    rst_n    = 1'b0;
    #1ns check_reset("reset mid-run");
    repeat (4) begin
      @(negedge clk);
      #1ns check_reset("reset mid-run held");
    end
    @(posedge clk);
    rst_n    = 1'b1;
    tracking = 1'b1;
    settle(12);
    check_lock("reset", 12);

    // normal mode, mic_b late by delay_us, PDEL ignored
    test = 1'b0;
    pdel = -11;
    foreach (delays_us[i]) begin
      set_delay(delays_us[i]);
      for (int g = 0; g < 3; g++) begin
        restart(g);
        cycles(settle_bound(delay_us / 20.0));
        check_delay();
      end
    end

    // both ends of the code range
    set_delay(SATURATE_US);
    check_limit(+1);
    set_delay(-SATURATE_US);
    check_limit(-1);

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
