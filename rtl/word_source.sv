// ==============================================================================
// word_source.sv   word-mode pairs mapped and packed into transmit words
// ==============================================================================

`timescale 1ns / 1ps

module word_source
  import trio_pkg::prbs15_word;
#(
  parameter int EXTERNAL_WORDS = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,          // in the clock of the sync word
  input  logic        run,            // word mode sends the next clock's slots
  input  logic [31:0] words,          // first word in time in bits 15:0
  input  logic        words_valid,
  output logic        words_ready,
  output logic [23:0] slots           // symbol 0 in bits 2:0, first in time
);

  localparam logic [14:0] SEED       = 15'h7FFF;
  localparam logic [15:0] FIRST_WORD = prbs15_word(SEED);

  logic        pair_ready;
  logic        pair_valid;
  logic [15:0] first_word;
  logic [15:0] second_word;
  logic [20:0] first_group;
  logic [20:0] second_group;

  assign words_ready = pair_ready && run;

  // ----------------------------------------------------------------------------
  // Word pairs
  // ----------------------------------------------------------------------------

  if (EXTERNAL_WORDS != 0) begin : external_pairs
    assign first_word  = words[15:0];
    assign second_word = words[31:16];
    assign pair_valid  = words_valid;
  end else begin : prbs_pairs
    // Each generator steps two words a pair, the second one word ahead, so
    // the pairs in order are one PRBS15 stream of words. The stream runs on
    // across sync words, because the checker seeds itself.
    word_prbs #(.SEED(SEED), .STRIDE(2)) first_prbs (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (words_ready),
      .word   (first_word)
    );

    word_prbs #(.SEED(FIRST_WORD[14:0]), .STRIDE(2)) second_prbs (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (words_ready),
      .word   (second_word)
    );

    assign pair_valid = 1'b1;
  end

  word_mapper first_mapper  (.word(first_word),  .group(first_group));
  word_mapper second_mapper (.word(second_word), .group(second_group));

  // ----------------------------------------------------------------------------
  // 7:8 gearbox
  // ----------------------------------------------------------------------------
  // A clock with pair_ready and no valid pair sends the idle pair, 14 flips.

  group_gearbox_tx gearbox (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .pair        ({second_group, first_group}),
    .pair_valid  (pair_valid),
    .pair_ready  (pair_ready),
    .slots       (slots),
    .slots_valid (),
    .underflow   ()
  );

endmodule
