`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// gaussian_pkg.sv              seeded Gaussian numbers for the model
// ----------------------------------------------------------------------------
// xorshift32 and Box-Muller, so Icarus and Verilator draw the same sequence.

package gaussian_pkg;

  localparam real PI = 3.14159265358979;

  function automatic logic [31:0] xorshift(input logic [31:0] x);
    logic [31:0] y;
    y = x ^ (x << 13);
    y = y ^ (y >> 17);
    return y ^ (y << 5);
  endfunction

  function automatic real uniform(input logic [31:0] x);
    return (real'(x) + 1.0) / 4294967297.0;
  endfunction

  task automatic gaussian(inout logic [31:0] state, output real value);
    real first;
    real second;
    state  = xorshift(state);
    first  = uniform(state);
    state  = xorshift(state);
    second = uniform(state);
    value  = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endtask

endpackage
