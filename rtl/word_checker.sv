// ==============================================================================
// word_checker.sv   PRBS15 check of received 16-bit words
// ==============================================================================

`timescale 1ns / 1ps

module word_checker
  import trio_pkg::prbs15_word;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        valid,
  input  logic [15:0] word,
  output logic        locked,
  output logic [15:0] error_count
);

  logic [15:0] expected;
  logic        mismatch;
  logic [11:0] count_high_next;
  logic        count_high_full;

  // ----------------------------------------------------------------------------
  // Seed, compare and count
  // ----------------------------------------------------------------------------
  // The prediction runs on from its own register once seeded, so a corrupted
  // word counts once and does not disturb the words after it. The compare is
  // registered and counted in the next clock, so error_count follows a word
  // by two clocks. The count rises at most by one a clock, so its upper part
  // plus one is taken from a register, which removes the long carry.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked          <= 1'b0;
      expected        <= '0;
      mismatch        <= 1'b0;
      error_count     <= '0;
      count_high_next <= 12'd1;
      count_high_full <= 1'b0;
    end else begin
      mismatch        <= 1'b0;
      count_high_next <= error_count[15:4] + 12'd1;
      count_high_full <= &error_count[15:4];
      if (!enable) begin
        locked      <= 1'b0;
        error_count <= '0;
      end else begin
        if (valid) begin
          locked <= 1'b1;
          if (!locked) begin
            expected <= prbs15_word(word[14:0]);
          end else begin
            expected <= prbs15_word(expected[14:0]);
            mismatch <= (word != expected);
          end
        end
        if (mismatch) begin
          if (error_count[3:0] != 4'hF) error_count[3:0] <= error_count[3:0] + 4'd1;
          else if (!count_high_full)    error_count      <= {count_high_next, 4'h0};
        end
      end
    end
  end

endmodule
