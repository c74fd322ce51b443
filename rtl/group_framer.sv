// ==============================================================================
// group_framer.sv   word-mode symbols and group framing of receive words
// ==============================================================================

`timescale 1ns / 1ps

module group_framer
  import trio_pkg::*;
(
  input  logic        rx_clk312,
  input  logic        rst_n,
  input  logic [23:0] word,           // comparator bits {ab, bc, ca} of sample 0 in bits 2:0
  input  logic        word_valid,
  input  logic        hunt,           // toggles for every new sync word
  output logic [23:0] slots,          // symbol 0 in bits 2:0, NO_SYMBOL where none decodes
  output logic        slots_valid,
  output logic        start,          // with the word that holds the first group
  output logic [2:0]  offset,         // slot of that group's first symbol
  output logic        found
);

  logic        last_valid;
  wire_state_t last_state;
  logic [3:0]  final_state;
  logic        decoded;
  logic        decoded_hunt;
  logic [23:0] current_symbols;
  logic [23:0] previous_symbols;

  logic        searched;
  logic        searched_hunt;
  logic [23:0] searched_symbols;
  logic [3:0]  sync_found;

  logic        hunt_seen;
  logic        framed;
  logic        start_pending;

  assign final_state = state_of_bits(word[23:21]);

  // ----------------------------------------------------------------------------
  // Pipeline
  // ----------------------------------------------------------------------------
  // The decode, the sync search and the framing each take a cycle, as the
  // decode and search do in symbol_checker, and the outputs of a word follow
  // its word_valid by three cycles. A word whose hunt differs from the last
  // clears the framing and is not searched.
  //
  // A sync word that ends in slot 7 leaves the first group in slot 0 of the
  // next word, which then carries start. slots_valid is held low from a hunt
  // toggle to the next start to keep the gearbox from putting out pairs
  // while the lane hunts.

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) begin
      last_valid       <= 1'b0;
      last_state       <= STATE_PX;
      decoded          <= 1'b0;
      decoded_hunt     <= 1'b0;
      current_symbols  <= {8{NO_SYMBOL}};
      previous_symbols <= {8{NO_SYMBOL}};
      searched         <= 1'b0;
      searched_hunt    <= 1'b0;
      searched_symbols <= {8{NO_SYMBOL}};
      sync_found       <= '0;
      hunt_seen        <= 1'b0;
      framed           <= 1'b0;
      start_pending    <= 1'b0;
      slots            <= {8{NO_SYMBOL}};
      slots_valid      <= 1'b0;
      start            <= 1'b0;
      offset           <= '0;
      found            <= 1'b0;
    end else begin
      decoded     <= word_valid;
      searched    <= decoded;
      slots_valid <= 1'b0;
      start       <= 1'b0;

      // Symbols
      if (word_valid) begin
        last_valid       <= final_state[3];
        last_state       <= final_state[2:0];
        current_symbols  <= received_symbols({last_valid, last_state}, word);
        previous_symbols <= current_symbols;
        decoded_hunt     <= hunt;
      end

      // Sync search
      if (decoded) begin
        sync_found       <= sync_position({current_symbols, previous_symbols});
        searched_symbols <= current_symbols;
        searched_hunt    <= decoded_hunt;
      end

      // Framing
      if (searched) begin
        slots <= searched_symbols;
        if (searched_hunt != hunt_seen) begin
          hunt_seen     <= searched_hunt;
          found         <= 1'b0;
          framed        <= 1'b0;
          start_pending <= 1'b0;
        end else if (start_pending) begin
          framed        <= 1'b1;
          start_pending <= 1'b0;
          slots_valid   <= 1'b1;
          start         <= 1'b1;
          offset        <= 3'd0;
        end else if (!found && sync_found[3]) begin
          found <= 1'b1;
          if (sync_found[2:0] == 3'd7) begin
            start_pending <= 1'b1;
          end else begin
            framed      <= 1'b1;
            slots_valid <= 1'b1;
            start       <= 1'b1;
            offset      <= sync_found[2:0] + 3'd1;
          end
        end else begin
          slots_valid <= framed;
        end
      end
    end
  end

endmodule
