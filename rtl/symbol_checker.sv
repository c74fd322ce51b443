// ==============================================================================
// symbol_checker.sv   sync search and PRBS7 check of receive words
// ==============================================================================

`timescale 1ns / 1ps

module symbol_checker
  import trio_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] word,
  input  logic        word_valid,
  input  logic        hunt,           // toggles for every new sync word
  input  logic        check_enable,
  output logic        hunt_seen,
  output logic        locked,
  output logic        clean_event,    // first clean word after the sync word
  output logic [15:0] error_count
);

  logic        last_valid;
  wire_state_t last_state;
  logic [3:0]  offset;
  logic [7:0]  offset_select;    // offset one-hot, bit k for offset k + 1
  logic [6:0]  prbs;
  logic [23:0] expected;
  logic        clean;

  logic        word_hunt;
  logic        word_check;
  logic        decoded;
  logic [23:0] current_symbols;
  logic [23:0] previous_symbols;
  logic        compared;
  logic [3:0]  sync_found;
  logic [7:0]  differ;
  logic        counting;
  logic [3:0]  mismatches;
  logic [11:0] count_high_next;
  logic        count_high_full;

  logic [3:0]  final_state;
  logic [23:0] symbols;
  logic [47:0] window;
  logic [23:0] aligned;
  logic [4:0]  count_low_sum;

  // ----------------------------------------------------------------------------
  // States and symbols
  // ----------------------------------------------------------------------------

  assign symbols     = received_symbols({last_valid, last_state}, word);
  assign final_state = state_of_bits(word[23:21]);

  // ----------------------------------------------------------------------------
  // Sync search and alignment
  // ----------------------------------------------------------------------------
  // window holds the last word's symbols and this word's, oldest first. A sync
  // word ending at symbol p of this word puts the first PRBS symbol at window
  // position p + 1, which is where the next words are compared.

  function automatic logic [23:0] select_symbols(input logic [47:0] symbols_in, input logic [7:0] select);
    select_symbols = '0;
    for (int k = 0; k < 8; k++) if (select[k]) select_symbols |= symbols_in[3 * (k + 1) +: 24];
  endfunction

  function automatic logic [7:0] symbol_differences(input logic [23:0] got, input logic [23:0] wanted);
    for (int i = 0; i < 8; i++) symbol_differences[i] = (got[3 * i +: 3] != wanted[3 * i +: 3]);
  endfunction

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    count_ones = '0;
    for (int i = 0; i < 8; i++) count_ones += 4'(bits[i]);
  endfunction

  assign window        = {current_symbols, previous_symbols};
  assign aligned       = select_symbols(window, offset_select);
  assign count_low_sum = {1'b0, error_count[3:0]} + {1'b0, mismatches};

  // ----------------------------------------------------------------------------
  // Pipeline
  // ----------------------------------------------------------------------------
  // A word arrives every second rx_clk312 cycle, and the check is too deep for
  // one cycle at the slow corner. Symbols are decoded in the first stage, the
  // sync search and comparison made in the second, lock, PRBS and clean
  // updated and the mismatches counted in the third, and the error count
  // added in the fourth. Each stage reads state that a later one writes at
  // least a cycle before the next word arrives. hunt and check_enable are
  // taken with the word, so each word meets the same levels as it would
  // unpipelined.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_valid       <= 1'b0;
      last_state       <= STATE_PX;
      current_symbols  <= {8{NO_SYMBOL}};
      previous_symbols <= {8{NO_SYMBOL}};
      word_hunt        <= 1'b0;
      word_check       <= 1'b0;
      decoded          <= 1'b0;
      compared         <= 1'b0;
      sync_found       <= '0;
      differ           <= '0;
      counting         <= 1'b0;
      mismatches       <= '0;
      count_high_next  <= 12'd1;
      count_high_full  <= 1'b0;
      hunt_seen        <= 1'b0;
      locked           <= 1'b0;
      clean            <= 1'b0;
      clean_event      <= 1'b0;
      offset           <= 4'd1;
      offset_select    <= 8'd1;
      prbs             <= PRBS_SEED;
      expected         <= prbs7_word(PRBS_SEED);
      error_count      <= '0;
    end else begin
      decoded     <= word_valid;
      compared    <= decoded;
      counting    <= 1'b0;
      clean_event <= 1'b0;

      // Symbols
      if (word_valid) begin
        last_valid       <= final_state[3];
        last_state       <= final_state[2:0];
        current_symbols  <= symbols;
        previous_symbols <= current_symbols;
        word_hunt        <= hunt;
        word_check       <= check_enable;
      end

      // Sync search and comparison
      if (decoded) begin
        sync_found <= sync_position(window);
        differ     <= symbol_differences(aligned, expected);
      end

      // Lock, PRBS, clean and mismatches
      if (compared) begin
        if (word_hunt != hunt_seen) begin
          hunt_seen   <= word_hunt;
          locked      <= 1'b0;
          clean       <= 1'b0;
          error_count <= '0;
        end else if (word_check && !locked) begin
          if (sync_found[3]) begin
            locked        <= 1'b1;
            offset        <= {1'b0, sync_found[2:0]} + 4'd1;
            offset_select <= 8'd1 << sync_found[2:0];
            prbs          <= PRBS_SEED;
            expected      <= prbs7_word(PRBS_SEED);
          end
        end else if (word_check) begin
          prbs       <= prbs7_advance(prbs, 24);
          expected   <= prbs7_word(prbs7_advance(prbs, 24));
          counting   <= 1'b1;
          mismatches <= count_ones(differ);
          if (differ == 8'd0) begin
            clean       <= 1'b1;
            clean_event <= ~clean;
          end
        end
      end

      // Error count, saturating. The count changes at most every second cycle,
      // so its upper part plus one is taken from a register, which removes the
      // long carry from the cycle that adds.
      count_high_next <= error_count[15:4] + 12'd1;
      count_high_full <= &error_count[15:4];
      if (counting) begin
        if (!count_low_sum[4])    error_count <= {error_count[15:4], count_low_sum[3:0]};
        else if (count_high_full) error_count <= 16'hFFFF;
        else                      error_count <= {count_high_next, count_low_sum[3:0]};
      end
    end
  end

endmodule
