`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// reset_test.sv                unknown loop outputs around reset
// ----------------------------------------------------------------------------

module reset_test;

  localparam time HALF_PERIOD  = 10us;
  localparam int  RESET_CYCLES = 4;
  localparam int  RUN_CYCLES   = 400;      // longer than chain B
  localparam int  WIDTH        = 18;       // code and acc

  logic              clk;
  logic              rst_n;
  logic              test;
  logic signed [4:0] pdel;
  logic        [1:0] gsel;
  logic              sign_a;
  logic              sign_b;
  logic signed [7:0] code;
  logic signed [9:0] acc;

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
  // Unknown bits
  // --------------------------------------------------------------------------
  // The outputs are copied into one variable and tested bit by bit, because
  // Icarus 13 reads $isunknown of a concatenation as unknown even when every
  // bit is known.

  int unknown_outputs = 0;
  int samples         = 0;

  task automatic count_unknown(input string where);
    logic [WIDTH-1:0] outputs;
    int               found;

    outputs = {code, acc};
    found   = 0;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;

    if (found > 0)
      $display("%0t  %s: %0d unknown bits, code %b, acc %b", $realtime, where, found, code, acc);
    unknown_outputs += found;
    samples++;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // Signs follow a 150 Hz square wave, channel B three samples behind, so the
  // loop moves once it runs.

  int cycle = 0;

  always @(posedge clk) begin
    cycle++;
    sign_a <= (cycle / 167) % 2;
    sign_b <= ((cycle - 3) / 167) % 2;
  end

  initial begin
    clk    = 1'b0;
    rst_n  = 1'b0;
    test   = 1'b1;
    pdel   = 5'sd5;
    gsel   = 2'b01;
    sign_a = 1'b0;
    sign_b = 1'b0;

    // reset held
    repeat (RESET_CYCLES) @(negedge clk);
    #1us count_unknown("in reset");

    // release between falling edges
    @(posedge clk);
    #3us rst_n = 1'b1;
    #1ns count_unknown("at release");

    repeat (RUN_CYCLES) begin
      @(negedge clk);
      #1us count_unknown("after release");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
