// Gray counter on the oscillator clock with a modulo-64 first difference on the sample clock.
`timescale 1ns / 1ps

module talvik_counter (
    input  logic       clk_vco,
    input  logic       clk_sample,
    input  logic       rst_n,
    output logic [5:0] count,
    output logic       valid
);

  // RESET SYNCHRONISERS
  logic [1:0] vco_reset_sync;
  logic [1:0] sample_reset_sync;
  logic       vco_rst_n;
  logic       sample_rst_n;

  always_ff @(posedge clk_vco or negedge rst_n)
    if (!rst_n) vco_reset_sync <= 2'b00;
    else        vco_reset_sync <= {vco_reset_sync[0], 1'b1};

  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n) sample_reset_sync <= 2'b00;
    else        sample_reset_sync <= {sample_reset_sync[0], 1'b1};

  assign vco_rst_n    = vco_reset_sync[1];
  assign sample_rst_n = sample_reset_sync[1];

  // GRAY COUNTER
  // The Gray word is registered, never decoded from the binary one, so the
  // sampler only ever sees one bit change per clk_vco edge.
  logic [5:0] vco_binary;
  logic [5:0] vco_binary_next;
  logic [5:0] vco_gray;

  assign vco_binary_next = vco_binary + 6'd1;

  always_ff @(posedge clk_vco or negedge vco_rst_n)
    if (!vco_rst_n) begin
      vco_binary <= 6'd0;
      vco_gray   <= 6'd0;
    end else begin
      vco_binary <= vco_binary_next;
      vco_gray   <= vco_binary_next ^ (vco_binary_next >> 1);
    end

  // SAMPLER
  logic [5:0] gray_meta;
  logic [5:0] gray_sampled;
  logic [5:0] binary_sampled;
  logic [5:0] binary_previous;
  logic [1:0] filled;

  always_ff @(posedge clk_sample or negedge sample_rst_n)
    if (!sample_rst_n) begin
      gray_meta       <= 6'd0;
      gray_sampled    <= 6'd0;
      binary_previous <= 6'd0;
      filled          <= 2'b00;
      valid           <= 1'b0;
    end else begin
      gray_meta       <= vco_gray;
      gray_sampled    <= gray_meta;
      binary_previous <= binary_sampled;
      filled          <= {filled[0], 1'b1};
      valid           <= filled[1];
    end

  // GRAY TO BINARY
  always_comb
    for (int bit_index = 0; bit_index < 6; bit_index++)
      binary_sampled[bit_index] = ^(gray_sampled >> bit_index);

  // MODULO DIFFERENCE
  // The difference is combinational so that the first one is out right after
  // clk_sample edge 5. It settles within a few gate delays of the edge.
  assign count = valid ? binary_sampled - binary_previous : 6'd0;

endmodule
