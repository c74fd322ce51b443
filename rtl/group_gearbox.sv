// ==============================================================================
// group_gearbox.sv   7:8 gearboxes between symbol groups and words
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Transmit: pairs of groups to words of eight slots
// ------------------------------------------------------------------------------

module group_gearbox_tx
  import trio_pkg::FLIP;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [41:0] pair,          // symbol 0 of the first group in bits 2:0
  input  logic        pair_valid,
  output logic        pair_ready,
  output logic [23:0] slots,         // slot 0 in bits 2:0, first in time
  output logic        slots_valid,
  output logic        underflow
);

  logic        running;
  logic [3:0]  held_count;
  logic [38:0] held;
  logic [3:0]  count_now;
  logic [41:0] taken;
  logic [62:0] combined;

  // A pair is taken whenever fewer than eight symbols are held. A start
  // while running drops what is held and begins again.
  assign count_now  = start ? 4'd0 : held_count;
  assign pair_ready = (start || running) && (count_now < 4'd8);
  assign underflow  = pair_ready && !pair_valid;
  assign taken      = pair_valid ? pair : {14{FLIP}};

  always_comb begin
    combined = {24'b0, start ? 39'b0 : held};
    if (pair_ready) combined |= {21'b0, taken} << (3 * count_now);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      held_count  <= '0;
      held        <= '0;
      slots       <= {8{FLIP}};
      slots_valid <= 1'b0;
    end else if (start || running) begin
      running     <= 1'b1;
      slots       <= combined[23:0];
      slots_valid <= 1'b1;
      held        <= combined[62:24];
      held_count  <= pair_ready ? count_now + 4'd6 : count_now - 4'd8;
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Receive: words of eight slots to pairs of groups
// ------------------------------------------------------------------------------

module group_gearbox_rx (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,         // with the word that holds the first group
  input  logic [2:0]  offset,        // slot of that group's first symbol
  input  logic [23:0] slots,
  input  logic        slots_valid,   // at most every second clock
  output logic [41:0] pair,
  output logic        pair_valid
);

  logic        running;
  logic [3:0]  held_count;
  logic [38:0] held;
  logic        first_word;
  logic        placed_valid;
  logic        placed_first;
  logic [62:0] placed;
  logic [4:0]  placed_count;
  logic [62:0] combined;

  // ----------------------------------------------------------------------------
  // Place, then merge
  // ----------------------------------------------------------------------------
  // The shift of up to 13 symbols and the merge with the held symbols take a
  // clock each. A word places its slots behind the held symbols that the
  // word before it left, which the merge of that word has written by then
  // because words are at least two clocks apart. The slots ahead of offset
  // in the first word hold the sync word, and nothing held comes before them.

  // Shifts in whole symbols, one level for each bit of the count
  function automatic logic [62:0] behind(input logic [23:0] word, input logic [3:0] count);
    behind = {39'b0, word};
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (count[bit_index]) behind = behind << (3 << bit_index);
    end
  endfunction

  function automatic logic [23:0] after(input logic [23:0] word, input logic [2:0] count);
    after = word;
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      if (count[bit_index]) after = after >> (3 << bit_index);
    end
  endfunction

  assign first_word = start && slots_valid;
  assign combined   = placed_first ? placed : ({24'b0, held} | placed);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      placed_valid <= 1'b0;
      placed_first <= 1'b0;
      placed       <= '0;
      placed_count <= '0;
      held_count   <= '0;
      held         <= '0;
      pair         <= '0;
      pair_valid   <= 1'b0;
    end else begin
      placed_valid <= first_word || (running && slots_valid);
      pair_valid   <= 1'b0;

      if (first_word) begin
        running      <= 1'b1;
        placed_first <= 1'b1;
        placed       <= {39'b0, after(slots, offset)};
        placed_count <= 5'd8 - {2'b0, offset};
      end else if (slots_valid) begin
        placed_first <= 1'b0;
        placed       <= behind(slots, held_count);
        placed_count <= {1'b0, held_count} + 5'd8;
      end

      if (placed_valid) begin
        if (placed_count >= 5'd14) begin
          pair       <= combined[41:0];
          pair_valid <= 1'b1;
          held       <= {18'b0, combined[62:42]};
          held_count <= 4'(placed_count - 5'd14);
        end else begin
          held       <= combined[38:0];
          held_count <= placed_count[3:0];
        end
      end
    end
  end

endmodule
