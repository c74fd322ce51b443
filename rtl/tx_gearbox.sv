// ==============================================================================
// tx_gearbox.sv   2:1 transmit stage into the serializers
// ==============================================================================

`timescale 1ns / 1ps

module tx_gearbox
  import trio_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic [23:0] word,
  input  logic        word_parity,
  output logic [23:0] tx_data
);

  localparam logic [23:0] TX_RESET = drive_bits({4{STATE_PX}});

  logic        parity_seen;
  logic [23:0] first_half;
  logic [23:0] second_half;

  assign first_half  = drive_bits(word[11:0]);
  assign second_half = drive_bits(word[23:12]);

  // The word register and clk312 rise together on the word's edge, where the
  // stage still sees the old word. A parity change therefore marks the first
  // clk312 edge inside a new word.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      parity_seen <= 1'b0;
      tx_data     <= TX_RESET;
    end else begin
      parity_seen <= word_parity;
      tx_data     <= (word_parity != parity_seen) ? first_half : second_half;
    end
  end

endmodule
