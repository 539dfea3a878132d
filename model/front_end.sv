`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// front_end.sv                 real-number model of the analog front end
// ----------------------------------------------------------------------------

module front_end_model
  import gaussian_pkg::*;
#(
    parameter real    GAIN_DB       = 20.0,         // preamp gain at 150 Hz
    parameter real    HIGHPASS_HZ   = 0.1,          // high-pass corner
    parameter real    DELAY_US      = 2.5,          // used only where a low-pass corner is 0
    parameter real    OFFSET_A_MV   = 0.0,          // input-referred offset, channel A
    parameter real    OFFSET_B_MV   = 0.0,
    parameter real    NOISE_UVRMS   = 0.0,          // input-referred noise, 60 to 500 Hz
    parameter integer SEED          = 1,
    parameter real    LOWPASS_HZ    = 0.0,          // upper -3 dB corner, 0 for a pure delay
    parameter real    GAIN_B_DB     = GAIN_DB,      // channel B, where it differs from A
    parameter real    HIGHPASS_B_HZ = HIGHPASS_HZ,
    parameter real    LOWPASS_B_HZ  = LOWPASS_HZ,
    parameter real    STEP_US       = 1.0           // integration step
) (
    input  real  mic_a,     // volts at the pin
    input  real  mic_b,
    input  logic clk,       // comparators decide on the rising edge
    input  logic test,      // 1: channel B takes mic_a
    output logic sign_a,    // 1 when the channel's input is below its trip
    output logic sign_b
);

  localparam real TONE_HZ    = 150.0;
  localparam real DT         = STEP_US * 1.0e-6;
  localparam int  DELAY_SIZE = 1024;

  // --------------------------------------------------------------------------
  // Coefficients
  // --------------------------------------------------------------------------
  // Each preamp is a first-order high-pass and a first-order low-pass, both
  // by backward Euler, whose low-pass delays a slow signal by exactly its
  // time constant. The midband gain is raised so that the gain at 150 Hz,
  // with both corners, is the measured one.

  function automatic real highpass_coefficient(input real corner_hz);
    real tau;
    if (corner_hz <= 0.0) return 1.0;
    tau = 1.0 / (2.0 * PI * corner_hz);
    return tau / (tau + DT);
  endfunction

  function automatic real lowpass_coefficient(input real corner_hz);
    real tau;
    if (corner_hz <= 0.0) return 1.0;
    tau = 1.0 / (2.0 * PI * corner_hz);
    return DT / (tau + DT);
  endfunction

  function automatic real midband_gain(input real gain_db, input real highpass_hz, input real lowpass_hz);
    real high;
    real low;
    high = highpass_hz / TONE_HZ;
    low  = lowpass_hz > 0.0 ? TONE_HZ / lowpass_hz : 0.0;
    return 10.0 ** (gain_db / 20.0) * $sqrt(1.0 + high * high) * $sqrt(1.0 + low * low);
  endfunction

  localparam real HP_A   = highpass_coefficient(HIGHPASS_HZ);
  localparam real HP_B   = highpass_coefficient(HIGHPASS_B_HZ);
  localparam real LP_A   = lowpass_coefficient(LOWPASS_HZ);
  localparam real LP_B   = lowpass_coefficient(LOWPASS_B_HZ);
  localparam real GAIN_A = midband_gain(GAIN_DB, HIGHPASS_HZ, LOWPASS_HZ);
  localparam real GAIN_B = midband_gain(GAIN_B_DB, HIGHPASS_B_HZ, LOWPASS_B_HZ);

  // Input noise is white noise shaped by first-order corners at 60 and
  // 500 Hz, sized so that the band holds NOISE_UVRMS. White noise of the
  // same in-band density would put about 0.2 mVrms at each comparator
  // through the preamp's bandwidth, mostly outside the band that the .noise
  // figure covers. shaped_band_hz integrates the shaped density, relative to
  // its white level, from 60 to 500 Hz.

  localparam real NOISE_LOW  = 60.0;
  localparam real NOISE_HIGH = 500.0;

  function automatic real shaped_band_hz();
    real high;
    real low;
    high = NOISE_HIGH * ($atan(NOISE_HIGH / NOISE_HIGH) - $atan(NOISE_LOW / NOISE_HIGH));
    low  = NOISE_LOW  * ($atan(NOISE_HIGH / NOISE_LOW)  - $atan(NOISE_LOW / NOISE_LOW));
    return NOISE_HIGH * NOISE_HIGH / (NOISE_HIGH * NOISE_HIGH - NOISE_LOW * NOISE_LOW) * (high - low);
  endfunction

  localparam real NOISE_STEP_V = NOISE_UVRMS * 1.0e-6 / $sqrt(2.0 * DT * shaped_band_hz());
  localparam real NOISE_HP     = highpass_coefficient(NOISE_LOW);
  localparam real NOISE_LP     = lowpass_coefficient(NOISE_HIGH);

  // Pure delay in whole steps and a linear share of the next one
  localparam int  DELAY_STEPS = $rtoi(DELAY_US / STEP_US);
  localparam real DELAY_FRAC  = DELAY_US / STEP_US - DELAY_STEPS;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  // noise  shaped input noise
  // in     pin plus input noise
  // hp     after the high-pass corner
  // lp     after the low-pass corner or the pure delay
  // out    preamp output against VCMP

  logic [31:0] state_a, state_b;
  real         white_a, white_b;
  real         white_last_a, white_last_b;
  real         shaped_a, shaped_b;
  real         noise_a, noise_b;
  real         in_a,    in_b;
  real         last_a,  last_b;
  real         hp_a,    hp_b;
  real         lp_a,    lp_b;
  real         out_a,   out_b;
  real         history_a [DELAY_SIZE];
  real         history_b [DELAY_SIZE];
  int          head;

  function automatic real delayed(input bit channel_b);
    int  index;
    real late;
    real early;
    index = (head - DELAY_STEPS + DELAY_SIZE) % DELAY_SIZE;
    late  = channel_b ? history_b[index] : history_a[index];
    index = (index - 1 + DELAY_SIZE) % DELAY_SIZE;
    early = channel_b ? history_b[index] : history_a[index];
    return late + (early - late) * DELAY_FRAC;
  endfunction

  initial begin
    state_a = 32'h9e3779b9 ^ (32'(SEED) * 32'h85ebca6b);
    state_b = 32'h7f4a7c15 ^ (32'(SEED) * 32'hc2b2ae35);
    if (state_a == 0) state_a = 32'h1;
    if (state_b == 0) state_b = 32'h1;

    white_last_a = 0.0;  shaped_a = 0.0;  noise_a = 0.0;
    white_last_b = 0.0;  shaped_b = 0.0;  noise_b = 0.0;
    in_a = 0.0;  last_a = 0.0;  hp_a = 0.0;  lp_a = 0.0;  out_a = 0.0;
    in_b = 0.0;  last_b = 0.0;  hp_b = 0.0;  lp_b = 0.0;  out_b = 0.0;
    head = 0;
    for (int i = 0; i < DELAY_SIZE; i++) begin
      history_a[i] = 0.0;
      history_b[i] = 0.0;
    end

    if ((LOWPASS_HZ <= 0.0 || LOWPASS_B_HZ <= 0.0) && (DELAY_US < 0.0 || DELAY_STEPS > DELAY_SIZE - 2))
      $fatal(1, "front_end_model: DELAY_US = %f lies outside the delay line", DELAY_US);
  end

  // --------------------------------------------------------------------------
  // Preamps
  // --------------------------------------------------------------------------

  always begin
    #(STEP_US * 1000.0);

    gaussian(state_a, white_a);
    gaussian(state_b, white_b);
    shaped_a     = NOISE_HP * (shaped_a + white_a - white_last_a);
    shaped_b     = NOISE_HP * (shaped_b + white_b - white_last_b);
    white_last_a = white_a;
    white_last_b = white_b;
    noise_a      = noise_a + NOISE_LP * (shaped_a - noise_a);
    noise_b      = noise_b + NOISE_LP * (shaped_b - noise_b);

    in_a = mic_a + NOISE_STEP_V * noise_a;
    in_b = (test ? mic_a : mic_b) + NOISE_STEP_V * noise_b;

    hp_a   = HP_A * (hp_a + in_a - last_a);
    hp_b   = HP_B * (hp_b + in_b - last_b);
    last_a = in_a;
    last_b = in_b;

    head            = (head + 1) % DELAY_SIZE;
    history_a[head] = hp_a;
    history_b[head] = hp_b;

    lp_a = LOWPASS_HZ   > 0.0 ? lp_a + LP_A * (hp_a - lp_a) : delayed(1'b0);
    lp_b = LOWPASS_B_HZ > 0.0 ? lp_b + LP_B * (hp_b - lp_b) : delayed(1'b1);

    out_a = -GAIN_A * lp_a;
    out_b = -GAIN_B * lp_b;
  end

  // --------------------------------------------------------------------------
  // Comparators and SR latches
  // --------------------------------------------------------------------------
  // The output trips where its input crosses the offset. The decision waits
  // with #0 for a preamp step at the same instant, so that an edge aligned
  // with a step reads the new value in either simulator.

  initial begin
    sign_a = 1'b0;
    sign_b = 1'b0;
  end

  always @(posedge clk) begin
    #0;
    sign_a <= out_a > -GAIN_A * OFFSET_A_MV * 1.0e-3;
    sign_b <= out_b > -GAIN_B * OFFSET_B_MV * 1.0e-3;
  end

endmodule
