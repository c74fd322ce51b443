// ==============================================================================
// word_prbs.sv   PRBS15 source of 16-bit words
// ==============================================================================

`timescale 1ns / 1ps

module word_prbs
  import trio_pkg::prbs15_word;
#(
  parameter logic [14:0] SEED   = 15'h7FFF,
  parameter int          STRIDE = 1               // words a step
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word          // first bit in time in bit 15
);

  function automatic logic [15:0] stride_word(input logic [15:0] current);
    stride_word = current;
    for (int i = 0; i < STRIDE; i++) stride_word = prbs15_word(stride_word[14:0]);
  endfunction

  // The first word is shown from reset, and enable steps STRIDE words on
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      word <= prbs15_word(SEED);
    else if (enable) word <= stride_word(word);
  end

endmodule
