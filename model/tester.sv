`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// tester.sv                    test-mode skew read on the model
// ----------------------------------------------------------------------------

module tester;

  // --------------------------------------------------------------------------
  // Read settings
  // --------------------------------------------------------------------------
  // Each read starts from reset, lets the loop settle for SETTLE samples and
  // then averages CODE over COUNT samples. Channel B's low-pass corner is
  // lowered so that it lags channel A by SKEW_US, the skew to be read.

  parameter integer PDEL        = 10;
  parameter real    SKEW_US     = 0.0;
  parameter real    OFFSET_A_MV = 0.0;
  parameter real    OFFSET_B_MV = 0.0;
  parameter integer SETTLE      = 8192;
  parameter integer COUNT       = 16384;
  parameter integer SEED        = 7;

  // Front end at tt, extracted pair (model bench)
  parameter real GAIN_A_DB   = 19.906;
  parameter real GAIN_B_DB   = 19.879;
  parameter real HIGHPASS_HZ = 0.0707;
  parameter real LOWPASS_HZ  = 99.8e3;
  parameter real NOISE_UVRMS = 13.64;

  // Band-limited noise of 60 to 200 Hz at about 100 mVpp (17 mVrms)
  localparam real LEVEL_VRMS = 0.017;

  localparam real PI       = 3.141592653589793;
  localparam real STEP_S   = 5.0e-6;
  localparam real TAU_A    = 1.0 / (2.0 * PI * LOWPASS_HZ);
  localparam real LOWPASS_B_HZ = 1.0 / (2.0 * PI * (TAU_A + SKEW_US * 1.0e-6));

  // --------------------------------------------------------------------------
  // Front end and loop
  // --------------------------------------------------------------------------

  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  logic              test  = 1'b1;
  logic signed [4:0] pdel  = 5'(PDEL);
  logic        [1:0] gsel  = 2'b10;
  real               mic;
  logic              sign_a;
  logic              sign_b;
  logic signed [7:0] code;
  logic signed [9:0] acc;

  front_end_model #(
      .GAIN_DB     (GAIN_A_DB),
      .GAIN_B_DB   (GAIN_B_DB),
      .HIGHPASS_HZ (HIGHPASS_HZ),
      .OFFSET_A_MV (OFFSET_A_MV),
      .OFFSET_B_MV (OFFSET_B_MV),
      .NOISE_UVRMS (NOISE_UVRMS),
      .SEED        (SEED),
      .LOWPASS_HZ  (LOWPASS_HZ),
      .LOWPASS_B_HZ(LOWPASS_B_HZ)
  ) front_end (
      .mic_a (mic),
      .mic_b (0.0),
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

  always #10us clk = ~clk;

  // --------------------------------------------------------------------------
  // Band-limited noise
  // --------------------------------------------------------------------------

  band_noise #(.RMS_V(LEVEL_VRMS), .STEP_S(STEP_S), .SEED(SEED)) noise (.value(mic));

  // --------------------------------------------------------------------------
  // Read
  // --------------------------------------------------------------------------

  real    sum;
  real    squares;
  integer seen;

  initial begin
    sum = 0.0;
    squares = 0.0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (SETTLE) @(negedge clk);
    for (seen = 0; seen < COUNT; seen++) begin
      @(posedge clk);
      sum     += real'(code);
      squares += real'(code) * real'(code);
    end
    $display("mean_code = %.4f", sum / COUNT);
    $display("code_rms_spread = %.4f", $sqrt(squares / COUNT - (sum / COUNT) ** 2));
    $display("mic_rms_mv = %.3f", 1.0e3 * mic_rms());
    $finish;
  end

  // RMS of the stimulus, for the record
  real mic_squares = 0.0;
  integer mic_count = 0;
  always @(posedge clk) begin
    mic_squares += mic * mic;
    mic_count++;
  end

  function automatic real mic_rms();
    return $sqrt(mic_squares / (mic_count > 0 ? mic_count : 1));
  endfunction

endmodule
