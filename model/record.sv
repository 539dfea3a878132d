`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// record.sv                    long code records on the model
// ----------------------------------------------------------------------------

module record;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  // MIC_B carries MIC_A's signal delayed by D. D steps from FIRST to LAST by
  // STEP codes of 20 us, without a reset between steps, and CODE is averaged
  // over AVERAGE samples after SETTLE samples at each step. NOISE = 0 drives
  // a 150 Hz tone, NOISE = 1 band-limited noise of 60 to 200 Hz; LEVEL is
  // the tone's peak-to-peak or the noise's RMS. The front end takes the
  // parameters measured at tt on the extracted pair (model bench).

  parameter integer GSEL    = 2;
  parameter integer FIRST   = 0;
  parameter integer LAST    = 127;
  parameter integer STEP    = 1;
  parameter integer SETTLE  = 2000;
  parameter integer AVERAGE = 4000;
  parameter integer NOISE   = 0;
  parameter real    LEVEL   = 0.1;
  parameter integer SEED    = 11;

  parameter real GAIN_A_DB   = 19.906;
  parameter real GAIN_B_DB   = 19.879;
  parameter real HIGHPASS_HZ = 0.0707;
  parameter real LOWPASS_HZ  = 99.8e3;
  parameter real OFFSET_MV   = 0.49;
  parameter real NOISE_UVRMS = 13.64;

  localparam real PI       = 3.141592653589793;
  localparam real STEP_S   = 5.0e-6;
  localparam int  HISTORY  = 1024;

  // --------------------------------------------------------------------------
  // Front end and loop
  // --------------------------------------------------------------------------

  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  logic              test  = 1'b0;
  logic signed [4:0] pdel  = '0;
  logic        [1:0] gsel  = 2'(GSEL);
  real               mic_a = 0.0;
  real               mic_b = 0.0;
  logic              sign_a;
  logic              sign_b;
  logic signed [7:0] code;
  logic signed [9:0] acc;

  front_end_model #(
      .GAIN_DB    (GAIN_A_DB),
      .GAIN_B_DB  (GAIN_B_DB),
      .HIGHPASS_HZ(HIGHPASS_HZ),
      .LOWPASS_HZ (LOWPASS_HZ),
      .OFFSET_A_MV(OFFSET_MV / 2),
      .OFFSET_B_MV(-OFFSET_MV / 2),
      .NOISE_UVRMS(NOISE_UVRMS),
      .SEED       (SEED),
      .STEP_US    (5.0)
  ) front_end (
      .mic_a, .mic_b, .clk, .test, .sign_a, .sign_b
  );

  pcc_loop loop (
      .clk, .rst_n, .test, .pdel, .gsel, .sign_a, .sign_b, .code, .acc
  );

  always #10us clk = ~clk;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // The later of the two microphones reads the noise back from a history of
  // HISTORY steps, each written just after the noise source moves.

  real    noise;
  real    history [HISTORY];
  integer head = 0;
  integer delay_code = FIRST;
  real    seconds = 0.0;

  band_noise #(.RMS_V(LEVEL), .STEP_S(STEP_S), .SEED(SEED)) source (.value(noise));

  initial for (int i = 0; i < HISTORY; i++) history[i] = 0.0;

  always begin
    #(STEP_S * 1.0e9);
    #0;
    seconds += STEP_S;
    if (NOISE != 0) begin
      head          = (head + 1) % HISTORY;
      history[head] = noise;
      mic_a = history[(head - (delay_code < 0 ? -delay_code : 0) * 4 + HISTORY) % HISTORY];
      mic_b = history[(head - (delay_code > 0 ? delay_code : 0) * 4 + HISTORY) % HISTORY];
    end else begin
      mic_a = 0.5 * LEVEL * $sin(2.0 * PI * 150.0 * seconds);
      mic_b = 0.5 * LEVEL * $sin(2.0 * PI * 150.0 * (seconds - delay_code * 20.0e-6));
    end
  end

  // --------------------------------------------------------------------------
  // Sweep
  // --------------------------------------------------------------------------

  real sum;
  real squares;

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (delay_code = FIRST; STEP > 0 ? delay_code <= LAST : delay_code >= LAST; delay_code += STEP) begin
      repeat (SETTLE) @(posedge clk);
      sum = 0.0;
      squares = 0.0;
      repeat (AVERAGE) begin
        @(posedge clk);
        sum     += real'(code);
        squares += (real'(code) - delay_code) ** 2;
      end
      $display("point %0d %.4f %.4f", delay_code, sum / AVERAGE, $sqrt(squares / AVERAGE));
    end
    $finish;
  end

endmodule
