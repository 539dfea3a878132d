`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// pcc_cosim.sv                 delay loop for ngspice d_cosim
// ----------------------------------------------------------------------------
// The ports are packed into one input and one output vector because vlnggen
// reorders separate ports. A d_cosim node list starts at the top bit, so the
// first input node is clk and the first output node is code[7].

module pcc_cosim (
    input  logic [11:0] in,
    output logic [17:0] out
);

  pcc_loop loop (
      .clk   (in[11]),
      .rst_n (in[10]),
      .test  (in[9]),
      .pdel  (in[8:4]),
      .gsel  (in[3:2]),
      .sign_a(in[1]),
      .sign_b(in[0]),
      .code  (out[17:10]),
      .acc   (out[9:0])
  );

endmodule
