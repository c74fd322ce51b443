// ==============================================================================
// rx_gearbox.sv   deserializer words to receive words of eight
// ==============================================================================

`timescale 1ns / 1ps

module rx_gearbox (
  input  logic        rx_clk312,
  input  logic        rst_n,
  input  logic [11:0] rx_q,
  output logic [23:0] word,        // comparator bits {ab, bc, ca} of sample 0 in bits 2:0
  output logic        word_valid
);

  logic [11:0] q_fall;
  logic [11:0] first_half;
  logic        second;

  // The deserializer's q changes on the rising edge of its clk312
  always_ff @(negedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) q_fall <= '0;
    else        q_fall <= rx_q;
  end

  logic [11:0] samples;

  // Sample k of the three streams as one state's comparator bits
  always_comb begin
    for (int k = 0; k < 4; k++) samples[3 * k +: 3] = {q_fall[k], q_fall[4 + k], q_fall[8 + k]};
  end

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) begin
      first_half <= '0;
      second     <= 1'b0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= ~second;
      word_valid <= second;
      if (second) word <= {samples, first_half};
      else        first_half <= samples;
    end
  end

endmodule
