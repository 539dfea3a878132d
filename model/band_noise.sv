`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// band_noise.sv                seeded 60 to 200 Hz noise for the benches
// ----------------------------------------------------------------------------

module band_noise
  import gaussian_pkg::*;
#(
    parameter real    RMS_V  = 0.017,
    parameter real    STEP_S = 5.0e-6,
    parameter integer SEED   = 1
) (
    output real value
);

  localparam real HIGH_COEFF = 1.0 / (1.0 + 2.0 * PI * 60.0 * STEP_S);
  localparam real LOW_COEFF  = (2.0 * PI * 200.0 * STEP_S) / (1.0 + 2.0 * PI * 200.0 * STEP_S);

  // Unit white noise per step has a one-sided density of 2 STEP_S per hertz,
  // and the two high-passes at 60 Hz and two low-passes at 200 Hz pass about
  // 71 Hz of it (read back from the tester's stimulus).
  localparam real SCALE = RMS_V / $sqrt(71.0 * 2.0 * STEP_S);

  logic [31:0] state = 32'h2545f491;
  real         white = 0.0, last_white = 0.0, last_high = 0.0;
  real         high_1 = 0.0, high_2 = 0.0, low_1 = 0.0, low_2 = 0.0;

  initial begin
    value = 0.0;
    for (int i = 0; i < SEED; i++) state = xorshift(state);
  end

  always begin
    #(STEP_S * 1.0e9);
    gaussian(state, white);
    high_1     = HIGH_COEFF * (high_1 + white - last_white);
    last_white = white;
    high_2     = HIGH_COEFF * (high_2 + high_1 - last_high);
    last_high  = high_1;
    low_1      = low_1 + LOW_COEFF * (high_2 - low_1);
    low_2      = low_2 + LOW_COEFF * (low_1 - low_2);
    value      = SCALE * low_2;
  end

endmodule
