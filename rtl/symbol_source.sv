// ==============================================================================
// symbol_source.sv   transmit words of eight wire states
// ==============================================================================

`timescale 1ns / 1ps

module symbol_source
  import trio_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  source_mode_t mode,
  input  wire_state_t  start_state,
  input  logic [23:0]  stream,        // word-mode symbols, symbol 0 in bits 2:0
  output logic [23:0]  word,          // state 0 in bits 2:0, first in time
  output logic         word_parity
);

  localparam logic [20:0] SYNC_TAIL = {3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd3};

  wire_state_t last_state;
  logic [6:0]  prbs;
  logic [23:0] next_word;

  // ----------------------------------------------------------------------------
  // Wire states of the next word
  // ----------------------------------------------------------------------------
  // The training pattern is written as states, not as flips, so that C stays
  // at mid whatever the state before it. It starts on the x state that differs
  // from the last one, so every slot still carries a transition.

  function automatic logic [23:0] word_states(input source_mode_t mode_in, input wire_state_t last,
                                              input wire_state_t preset, input logic [6:0] register,
                                              input logic [23:0] stream_in);
    logic [23:0] symbols;
    wire_state_t pattern;
    wire_state_t state;
    case (mode_in)
      SRC_SYNC: symbols = {SYNC_TAIL, FLIP};
      SRC_PRBS: symbols = prbs7_word(register);
      SRC_WORD: symbols = stream_in;
      default:  symbols = {8{FLIP}};
    endcase
    pattern = (last == STATE_PX) ? STATE_MX : STATE_PX;
    state   = last;
    for (int i = 0; i < 8; i++) begin
      case (mode_in)
        SRC_PRESET: state = preset;
        SRC_HOLD:   state = last;
        SRC_TRAIN:  state = (i % 2 == 0) ? pattern : {~pattern[2], pattern[1:0]};
        SRC_MID:    state = STATE_MID;
        default:    state = next_state(state, symbols[3 * i +: 3]);
      endcase
      word_states[3 * i +: 3] = state;
    end
  endfunction

  assign next_word = word_states(mode, last_state, start_state, prbs, stream);

  // ----------------------------------------------------------------------------
  // Word register
  // ----------------------------------------------------------------------------
  // The PRBS restarts from the seed in every word that carries no PRBS. Mid
  // is no wire state, so the last state sent before it is kept, and the
  // pattern, the flips or the sync word that follow continue from there.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word        <= {8{STATE_PX}};
      word_parity <= 1'b0;
      last_state  <= STATE_PX;
      prbs        <= PRBS_SEED;
    end else begin
      word        <= next_word;
      word_parity <= ~word_parity;
      last_state  <= (mode == SRC_MID) ? last_state : next_word[23:21];
      prbs        <= (mode == SRC_PRBS) ? prbs7_advance(prbs, 24) : PRBS_SEED;
    end
  end

endmodule
