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

  localparam logic [20:0] SYNC_WORD = {3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd3};

  logic        last_valid;
  wire_state_t last_state;
  logic [23:0] last_symbols;
  logic [3:0]  offset;
  logic [6:0]  prbs;
  logic        clean;

  logic [3:0]  final_state;
  logic [23:0] symbols;
  logic [47:0] window;
  logic [23:0] aligned;
  logic [23:0] expected;
  logic [3:0]  mismatches;
  logic [3:0]  found;            // {found, position of the sync word's last symbol}

  // ----------------------------------------------------------------------------
  // States and symbols
  // ----------------------------------------------------------------------------

  function automatic logic [23:0] word_symbols(input logic [3:0] first, input logic [23:0] bits);
    logic [3:0] previous;
    logic [3:0] current;
    previous = first;
    for (int i = 0; i < 8; i++) begin
      current = state_of_bits(bits[3 * i +: 3]);
      word_symbols[3 * i +: 3] = (previous[3] && current[3]) ? symbol_between(previous[2:0], current[2:0])
                                                             : NO_SYMBOL;
      previous = current;
    end
  endfunction

  assign symbols     = word_symbols({last_valid, last_state}, word);
  assign final_state = state_of_bits(word[23:21]);

  // ----------------------------------------------------------------------------
  // Sync search and alignment
  // ----------------------------------------------------------------------------
  // window holds the last word's symbols and this word's, oldest first. A sync
  // word ending at symbol p of this word puts the first PRBS symbol at window
  // position p + 1, which is where the next words are compared.

  function automatic logic [3:0] sync_position(input logic [47:0] symbols_in);
    sync_position = '0;
    for (int p = 7; p >= 0; p--) begin
      if (symbols_in[3 * (p + 2) +: 21] == SYNC_WORD) sync_position = {1'b1, 3'(p)};
    end
  endfunction

  function automatic logic [3:0] count_mismatches(input logic [23:0] got, input logic [23:0] wanted);
    count_mismatches = '0;
    for (int i = 0; i < 8; i++) count_mismatches += 4'(got[3 * i +: 3] != wanted[3 * i +: 3]);
  endfunction

  assign window     = {symbols, last_symbols};
  assign found      = sync_position(window);
  assign aligned    = window[3 * offset +: 24];
  assign expected   = prbs7_word(prbs);
  assign mismatches = count_mismatches(aligned, expected);

  // ----------------------------------------------------------------------------
  // Lock and error count
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_valid   <= 1'b0;
      last_state   <= STATE_PX;
      last_symbols <= {8{NO_SYMBOL}};
      hunt_seen    <= 1'b0;
      locked       <= 1'b0;
      clean        <= 1'b0;
      clean_event  <= 1'b0;
      offset       <= 4'd1;
      prbs         <= PRBS_SEED;
      error_count  <= '0;
    end else begin
      clean_event <= 1'b0;

      if (word_valid) begin
        last_valid   <= final_state[3];
        last_state   <= final_state[2:0];
        last_symbols <= symbols;

        if (hunt != hunt_seen) begin
          hunt_seen   <= hunt;
          locked      <= 1'b0;
          clean       <= 1'b0;
          error_count <= '0;
        end else if (check_enable && !locked) begin
          if (found[3]) begin
            locked <= 1'b1;
            offset <= {1'b0, found[2:0]} + 4'd1;
            prbs   <= PRBS_SEED;
          end
        end else if (check_enable) begin
          prbs <= prbs7_advance(prbs, 24);
          if (error_count > 16'hFFFF - 16'(mismatches)) error_count <= 16'hFFFF;
          else                                          error_count <= error_count + 16'(mismatches);
          if (mismatches == 4'd0) begin
            clean       <= 1'b1;
            clean_event <= ~clean;
          end
        end
      end
    end
  end

endmodule
