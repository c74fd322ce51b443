// ==============================================================================
// trio_pkg.sv   wire states, symbol coding and PRBS7 of the trio
// ==============================================================================

`timescale 1ns / 1ps

package trio_pkg;

  // ----------------------------------------------------------------------------
  // Wire states
  // ----------------------------------------------------------------------------
  // A state is {minus, pair}: pair 0 is x, 1 is y, 2 is z.

  typedef logic [2:0] wire_state_t;

  localparam wire_state_t STATE_PX = 3'b000;
  localparam wire_state_t STATE_PY = 3'b001;
  localparam wire_state_t STATE_PZ = 3'b010;
  localparam wire_state_t STATE_MX = 3'b100;
  localparam wire_state_t STATE_MY = 3'b101;
  localparam wire_state_t STATE_MZ = 3'b110;

  // All three wires at mid, sent only while the comparators are trimmed
  localparam wire_state_t STATE_MID = 3'b011;

  localparam logic [2:0] FLIP    = 3'd4;
  localparam logic [2:0] NO_SYMBOL = 3'd7;
  localparam logic [6:0] PRBS_SEED = 7'h7F;

  // Sequencer states, also read through the status register
  typedef enum logic [2:0] {
    SEQ_RESET = 3'd0,
    SEQ_CAL   = 3'd1,
    SEQ_TRAIN = 3'd2,
    SEQ_SYNC  = 3'd3,
    SEQ_DATA  = 3'd4,
    SEQ_IDLE  = 3'd5,
    SEQ_WAKE  = 3'd6,
    SEQ_TRIM  = 3'd7
  } seq_state_t;

  // Word contents of the symbol source
  typedef enum logic [2:0] {
    SRC_PRESET = 3'd0,
    SRC_HOLD   = 3'd1,
    SRC_FLIP   = 3'd2,
    SRC_TRAIN  = 3'd3,
    SRC_SYNC   = 3'd4,
    SRC_PRBS   = 3'd5,
    SRC_MID    = 3'd6,
    SRC_WORD   = 3'd7
  } source_mode_t;

  // Vote requests to the receive side
  localparam logic [1:0] ARBITER_RISE = 2'd0;
  localparam logic [1:0] ARBITER_FALL = 2'd1;
  localparam logic [1:0] ARBITER_BOTH = 2'd2;

  // ----------------------------------------------------------------------------
  // Symbol coding
  // ----------------------------------------------------------------------------

  function automatic logic [1:0] pair_step(input logic [1:0] pair, input logic up);
    if (up) pair_step = (pair == 2'd2) ? 2'd0 : pair + 2'd1;
    else    pair_step = (pair == 2'd0) ? 2'd2 : pair - 2'd1;
  endfunction

  function automatic wire_state_t next_state(input wire_state_t state, input logic [2:0] symbol);
    if (symbol == FLIP) next_state = {~state[2], state[1:0]};
    else                next_state = {state[2] ^ symbol[0], pair_step(state[1:0], symbol[1])};
  endfunction

  // NO_SYMBOL when the states are equal or no symbol joins them
  function automatic logic [2:0] symbol_between(input wire_state_t previous, input wire_state_t current);
    logic polarity;
    polarity = previous[2] ^ current[2];
    if (current[1:0] == previous[1:0])                      symbol_between = polarity ? FLIP : NO_SYMBOL;
    else if (current[1:0] == pair_step(previous[1:0], 1'b1)) symbol_between = {1'b0, 1'b1, polarity};
    else                                                 symbol_between = {1'b0, 1'b0, polarity};
  endfunction

  // Levels of wires A, B and C, 0 low, 1 mid, 2 high
  function automatic logic [5:0] wire_levels(input wire_state_t state);
    logic [5:0] plus;
    case (state[1:0])
      2'd0:    plus = {2'd2, 2'd0, 2'd1};
      2'd1:    plus = {2'd1, 2'd2, 2'd0};
      2'd2:    plus = {2'd0, 2'd1, 2'd2};
      default: plus = {2'd1, 2'd1, 2'd1};
    endcase
    if (state[2]) wire_levels = {2'd2 - plus[5:4], 2'd2 - plus[3:2], 2'd2 - plus[1:0]};
    else          wire_levels = plus;
  endfunction

  // Comparator bits {ab, bc, ca} to a state; valid is low for 000 and 111
  function automatic logic [3:0] state_of_bits(input logic [2:0] bits);
    case (bits)
      3'b100:  state_of_bits = {1'b1, STATE_PX};
      3'b011:  state_of_bits = {1'b1, STATE_MX};
      3'b010:  state_of_bits = {1'b1, STATE_PY};
      3'b101:  state_of_bits = {1'b1, STATE_MY};
      3'b001:  state_of_bits = {1'b1, STATE_PZ};
      3'b110:  state_of_bits = {1'b1, STATE_MZ};
      default: state_of_bits = 4'b0000;
    endcase
  endfunction

  // Driver inputs of four slots, (wire * 2 + half) * 4 + slot
  function automatic logic [23:0] drive_bits(input logic [11:0] states);
    logic [5:0] levels;
    logic [1:0] level;
    drive_bits = '0;
    for (int slot = 0; slot < 4; slot++) begin
      levels = wire_levels(states[3 * slot +: 3]);
      for (int w = 0; w < 3; w++) begin
        level = levels[2 * (2 - w) +: 2];
        drive_bits[(w * 2) * 4 + slot]     = (level != 2'd0);
        drive_bits[(w * 2 + 1) * 4 + slot] = (level == 2'd2);
      end
    end
  endfunction

  // ----------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1
  // ----------------------------------------------------------------------------
  // Three bits a symbol, first bit most significant, 5 to 7 folded onto 0 to 2.

  function automatic logic [6:0] prbs7_advance(input logic [6:0] register, input int bits);
    logic [6:0] shifted;
    shifted = register;
    for (int i = 0; i < bits; i++) shifted = {shifted[5:0], shifted[6] ^ shifted[5]};
    prbs7_advance = shifted;
  endfunction

  function automatic logic [2:0] prbs7_symbol(input logic [6:0] register);
    logic [2:0] value;
    logic [6:0] next;
    next  = prbs7_advance(register, 3);
    value = next[2:0];
    prbs7_symbol = (value >= 3'd5) ? value - 3'd5 : value;
  endfunction

  // Eight symbols, symbol 0 in bits 2:0
  function automatic logic [23:0] prbs7_word(input logic [6:0] register);
    for (int i = 0; i < 8; i++) prbs7_word[3 * i +: 3] = prbs7_symbol(prbs7_advance(register, 3 * i));
  endfunction

  // ----------------------------------------------------------------------------
  // Receive words
  // ----------------------------------------------------------------------------

  localparam logic [20:0] SYNC_WORD = {3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd3};

  // Symbols into the eight states of a word, first the {valid, state} before it
  function automatic logic [23:0] received_symbols(input logic [3:0] first, input logic [23:0] bits);
    logic [3:0] previous;
    logic [3:0] current;
    previous = first;
    for (int i = 0; i < 8; i++) begin
      current = state_of_bits(bits[3 * i +: 3]);
      received_symbols[3 * i +: 3] = (previous[3] && current[3]) ? symbol_between(previous[2:0], current[2:0])
                                                                 : NO_SYMBOL;
      previous = current;
    end
  endfunction

  // {found, p} of the first sync word that ends at symbol p of the newer word,
  // the older word's symbols in bits 23:0
  function automatic logic [3:0] sync_position(input logic [47:0] symbols_in);
    sync_position = '0;
    for (int p = 7; p >= 0; p--) begin
      if (symbols_in[3 * (p + 2) +: 21] == SYNC_WORD) sync_position = {1'b1, 3'(p)};
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Word PRBS15
  // ----------------------------------------------------------------------------
  // x^15 + x^14 + 1, the first bit in time in bit 15. The last 15 bits of a
  // word are the register after it.

  function automatic logic [15:0] prbs15_word(input logic [14:0] register);
    logic [14:0] shifted;
    shifted = register;
    for (int i = 15; i >= 0; i--) begin
      shifted        = {shifted[13:0], shifted[14] ^ shifted[13]};
      prbs15_word[i] = shifted[0];
    end
  endfunction

  // Eight words in a row, word 0 in bits 15:0
  function automatic logic [127:0] prbs15_beat(input logic [14:0] register);
    logic [15:0] word;
    word = {1'b0, register};
    for (int w = 0; w < 8; w++) begin
      word                     = prbs15_word(word[14:0]);
      prbs15_beat[16 * w +: 16] = word;
    end
  endfunction

endpackage
