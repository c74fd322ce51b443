// ==============================================================================
// source_tb.sv   transmit words from each start state, printed
// ==============================================================================

`timescale 1ps / 1ps

module source_tb;
  import trio_pkg::*;

  localparam int PRBS_WORDS = 40;

  logic         clk = 1'b0;
  logic         rst_n;
  source_mode_t mode = SRC_PRESET;
  wire_state_t  start_state = STATE_PX;
  logic [23:0]  word;
  logic         word_parity;

  wire_state_t  starts [6] = '{STATE_PX, STATE_MX, STATE_PY, STATE_MY, STATE_PZ, STATE_MZ};

  symbol_source source (
    .clk         (clk),
    .rst_n       (rst_n),
    .mode        (mode),
    .start_state (start_state),
    .stream      ({8{FLIP}}),
    .word        (word),
    .word_parity (word_parity)
  );

  always #3200 clk = ~clk;

  // One line a word: start state, mode and the eight states, state 0 first
  task automatic show(input wire_state_t from);
    @(posedge clk);
    #1;
    $write("word %0d %0d", from, mode);
    for (int i = 0; i < 8; i++) $write(" %0d", word[3 * i +: 3]);
    $write("\n");
  endtask

  initial begin
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    foreach (starts[n]) begin
      @(negedge clk);
      start_state = starts[n];
      mode        = SRC_PRESET;
      @(negedge clk);
      mode = SRC_SYNC;
      show(starts[n]);
      @(negedge clk);
      mode = SRC_PRBS;
      repeat (PRBS_WORDS) show(starts[n]);
      @(negedge clk);
      mode = SRC_TRAIN;
      repeat (2) show(starts[n]);
      @(negedge clk);
      mode = SRC_MID;
      repeat (2) show(starts[n]);
      @(negedge clk);
      mode = SRC_TRAIN;
      show(starts[n]);
    end
    $finish;
  end

endmodule
