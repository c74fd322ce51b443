// ==============================================================================
// word_checker.sv   PRBS15 check of received 16-bit words
// ==============================================================================

`timescale 1ns / 1ps

module word_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        valid,
  input  logic [15:0] word,
  output logic        locked,
  output logic [15:0] error_count
);

  logic [15:0] expected;

  function automatic logic [15:0] prbs15_word(input logic [14:0] register);
    logic [14:0] shifted;
    shifted = register;
    for (int i = 15; i >= 0; i--) begin
      shifted        = {shifted[13:0], shifted[14] ^ shifted[13]};
      prbs15_word[i] = shifted[0];
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Seed, compare and count
  // ----------------------------------------------------------------------------
  // The prediction runs on from its own register once seeded, so a corrupted
  // word counts once and does not disturb the words after it.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      expected    <= '0;
      error_count <= '0;
    end else if (!enable) begin
      locked      <= 1'b0;
      error_count <= '0;
    end else if (valid) begin
      locked <= 1'b1;
      if (!locked) begin
        expected <= prbs15_word(word[14:0]);
      end else begin
        expected <= prbs15_word(expected[14:0]);
        if (word != expected && error_count != 16'hFFFF) error_count <= error_count + 16'd1;
      end
    end
  end

endmodule
