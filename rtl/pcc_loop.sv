`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// pcc_loop.sv                  polarity-coincidence delay loop
// ----------------------------------------------------------------------------
// Loop of "An Ultra-Low-Power Polarity-Coincidence Feedback Time-Delay-to-
// Digital Converter for Sound-Source Localization", Sections II and III.

module pcc_loop (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              test,
    input  logic signed [4:0] pdel,
    input  logic        [1:0] gsel,
    input  logic              sign_a,
    input  logic              sign_b,
    output logic signed [7:0] code,
    output logic signed [9:0] acc
);

  localparam int LENGTH_A = 145;
  localparam int LENGTH_B = 160;

  localparam logic        [7:0]  CENTRE   = 8'd80;
  localparam logic signed [10:0] ACC_MAX  = 11'sd511;
  localparam logic signed [10:0] ACC_MIN  = -11'sd512;
  localparam logic signed [8:0]  CODE_MAX = 9'sd127;
  localparam logic signed [8:0]  CODE_MIN = -9'sd128;
  localparam logic signed [9:0]  ACC_INIT = -10'sd2;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       loop_rst_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign loop_rst_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Delay chains
  // --------------------------------------------------------------------------

  logic [LENGTH_A-1:0] chain_a;
  logic [LENGTH_B-1:0] chain_b;

  always_ff @(negedge clk or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      chain_a <= '0;
      chain_b <= '0;
    end else begin
      chain_a <= {chain_a[LENGTH_A-2:0], sign_a};
      chain_b <= {chain_b[LENGTH_B-2:0], sign_b};
    end
  end

  // --------------------------------------------------------------------------
  // Tap selection
  // --------------------------------------------------------------------------
  // The even part of the delay is split between the chains and the odd
  // remainder goes to chain B. Tap A spans 16 to 143 and tap B 0 to 159, so
  // the sums are taken modulo 256 without loss.

  logic signed [7:0] delay;
  logic signed [6:0] half;
  logic        [7:0] programmed;
  logic        [7:0] tap_a;
  logic        [7:0] tap_a_late;
  logic        [7:0] tap_b;

  assign delay      = acc[9:2];
  assign half       = delay[7:1];
  assign programmed = test ? 8'(pdel) : 8'd0;

  assign tap_a      = CENTRE + 8'(half);
  assign tap_a_late = tap_a + 8'd1;
  assign tap_b      = CENTRE - 8'(half) - {7'd0, delay[0]} + programmed;

  // --------------------------------------------------------------------------
  // Mixers
  // --------------------------------------------------------------------------
  // Mixer 2 reads one stage further down chain A, which is the fixed delay.

  logic mixer1;
  logic mixer2;

  assign mixer1 = chain_a[tap_a]      ~^ chain_b[tap_b];
  assign mixer2 = chain_a[tap_a_late] ~^ chain_b[tap_b];

  // --------------------------------------------------------------------------
  // Accumulator
  // --------------------------------------------------------------------------

  logic signed [10:0] step;
  logic signed [10:0] acc_sum;
  logic signed [9:0]  acc_next;

  always_comb begin
    case (gsel)
      2'b00:   step = 11'sd4;
      2'b01:   step = 11'sd2;
      default: step = 11'sd1;
    endcase
  end

  assign acc_sum  = 11'(acc) + (mixer2 && !mixer1 ? step :
                                mixer1 && !mixer2 ? -step : 11'sd0);

  assign acc_next = acc_sum > ACC_MAX ? ACC_MAX[9:0] :
                    acc_sum < ACC_MIN ? ACC_MIN[9:0] : acc_sum[9:0];

  // acc restarts at -2, where both roundings below give a code of 0. From 0
  // the G = 1 rounding gave +1.
  always_ff @(negedge clk or negedge loop_rst_n) begin
    if (!loop_rst_n) acc <= ACC_INIT;
    else             acc <= acc_next;
  end

  // --------------------------------------------------------------------------
  // Output code
  // --------------------------------------------------------------------------
  // The rounding depends on G because a step of the delay that moves tap A
  // counts one sign edge twice. Both roundings can reach +128, so the result
  // is clamped before it drives the eight-bit code.

  logic signed [8:0] rounded;

  assign rounded = gsel == 2'b00 ? 9'(delay) + 9'sd1
                                 : 9'((11'(acc) + 11'sd2) >>> 2);

  assign code = rounded > CODE_MAX ? CODE_MAX[7:0] :
                rounded < CODE_MIN ? CODE_MIN[7:0] : rounded[7:0];

endmodule
