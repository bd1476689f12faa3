// Counter with one input and one output vector, as d_cosim maps its nodes.
`timescale 1ns / 1ps

module talvik_counter_cosim (
    input  logic [2:0] in,  // rst_n, clk_sample, clk_vco
    output logic [6:0] out  // valid, count[5:0]
);

  talvik_counter counter (
      .clk_vco   (in[0]),
      .clk_sample(in[1]),
      .rst_n     (in[2]),
      .count     (out[5:0]),
      .valid     (out[6])
  );

endmodule
