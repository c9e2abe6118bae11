`timescale 1ns / 1ps

// ngspice d_cosim maps one input and one output vector bit by bit
module elaramp_diff_cosim (
  input  logic [9:0]  pins_in,
  output logic [13:0] pins_out
);

  logic clear;

  // d_cosim outputs read zero until the logic first runs, so clear crosses
  // inverted and the operating point starts with the clear switch closed
  assign pins_out[13] = ~clear;

  elaramp_diff diff (
    .clk   (pins_in[0]),
    .rst_n (pins_in[1]),
    .code  (pins_in[9:2]),
    .n_on  (pins_out[5:0]),
    .p_on  (pins_out[11:6]),
    .ovf   (pins_out[12]),
    .clear (clear)
  );

endmodule
