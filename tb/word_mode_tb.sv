// ==============================================================================
// word_mode_tb.sv   word-mode transmit and receive, looped back
// ==============================================================================

`timescale 1ps / 1ps

module word_mode_tb;
  import trio_pkg::*;

  localparam int DATA_WORDS = 160;
  localparam int DRAIN      = 24;

  logic         clk156    = 1'b0;
  logic         rx_clk312 = 1'b0;
  logic         rst_n;
  source_mode_t mode        = SRC_PRESET;
  wire_state_t  start_state = STATE_PY;
  logic         start;
  logic         run;
  logic         feeding = 1'b0;
  logic         second  = 1'b0;
  int           data_word = -1;
  int           clocks    = 0;
  bit           corrupt;

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------
  // Both clocks change in one blocking step, as in trio_tb.

  initial begin
    forever begin
      #1600;
      rx_clk312 = 1'b1;
      clk156    = ~clk156;
      #1600;
      rx_clk312 = 1'b0;
    end
  end

  always @(posedge clk156) clocks <= clocks + 1;

  assign start = (mode == SRC_SYNC);
  assign run   = start || (mode == SRC_WORD);

  // ----------------------------------------------------------------------------
  // Own PRBS15 source, with +corrupt a few symbols replaced on the way
  // ----------------------------------------------------------------------------
  // Word 30 changes one symbol of group 34. Word 63 starts group 72, and a 4
  // in its first two symbols is worth more than 65,535.

  logic [23:0] own_slots;
  logic [23:0] own_stream;
  logic        own_ready;
  logic [23:0] own_word;
  logic        own_parity;

  word_source #(.EXTERNAL_WORDS(0)) own_source (
    .clk         (clk156),
    .rst_n       (rst_n),
    .start       (start),
    .run         (run),
    .words       (32'd0),
    .words_valid (1'b0),
    .words_ready (own_ready),
    .slots       (own_slots)
  );

  always @* begin
    own_stream = own_slots;
    if (corrupt) begin
      case (data_word)
        30:      own_stream[3 * 2 +: 3] = (own_slots[3 * 2 +: 3] == 3'd4) ? 3'd0 : own_slots[3 * 2 +: 3] + 3'd1;
        63:      own_stream[5:0] = {FLIP, FLIP};
        100:     own_stream[3 * 7 +: 3] = (own_slots[3 * 7 +: 3] == 3'd0) ? 3'd3 : 3'd0;
        default: ;
      endcase
    end
  end

  symbol_source own_symbols (
    .clk         (clk156),
    .rst_n       (rst_n),
    .mode        (mode),
    .start_state (start_state),
    .stream      (own_stream),
    .word        (own_word),
    .word_parity (own_parity)
  );

  // ----------------------------------------------------------------------------
  // Port source, with the pair held back in a fixed pattern of clocks
  // ----------------------------------------------------------------------------
  // The pairs offered are the PRBS15 stream in order, so the checker of the
  // own mode can follow it across the idle pairs.

  function automatic logic [15:0] prbs15_word(input logic [14:0] register);
    logic [14:0] shifted;
    shifted = register;
    for (int i = 15; i >= 0; i--) begin
      shifted        = {shifted[13:0], shifted[14] ^ shifted[13]};
      prbs15_word[i] = shifted[0];
    end
  endfunction

  function automatic logic [15:0] next_word(input logic [15:0] word);
    next_word = prbs15_word(word[14:0]);
  endfunction

  logic [15:0] offered_first;
  logic [15:0] offered_second;
  logic        port_valid;
  logic        port_ready;
  logic [23:0] port_slots;
  logic [23:0] port_word;
  logic        port_parity;

  assign port_valid = (clocks % 5 != 3) && !(clocks >= 60 && clocks < 66);

  word_source #(.EXTERNAL_WORDS(1)) port_source (
    .clk         (clk156),
    .rst_n       (rst_n),
    .start       (start),
    .run         (run),
    .words       ({offered_second, offered_first}),
    .words_valid (port_valid),
    .words_ready (port_ready),
    .slots       (port_slots)
  );

  always @(posedge clk156 or negedge rst_n) begin
    if (!rst_n) begin
      offered_first  <= prbs15_word(15'h7FFF);
      offered_second <= next_word(prbs15_word(15'h7FFF));
    end else if (port_ready && port_valid) begin
      offered_first  <= next_word(offered_second);
      offered_second <= next_word(next_word(offered_second));
    end
  end

  symbol_source port_symbols (
    .clk         (clk156),
    .rst_n       (rst_n),
    .mode        (mode),
    .start_state (start_state),
    .stream      (port_slots),
    .word        (port_word),
    .word_parity (port_parity)
  );

  // ----------------------------------------------------------------------------
  // Loop back
  // ----------------------------------------------------------------------------
  // With +corrupt, one sample of word 120 of the own stream is no state.
  // sent_word numbers the words in the symbol sources' registers.

  function automatic logic [2:0] bits_of_state(input wire_state_t state);
    bits_of_state = '0;
    for (int bits = 0; bits < 8; bits++) begin
      if (state_of_bits(3'(bits)) == {1'b1, state}) bits_of_state = 3'(bits);
    end
  endfunction

  function automatic logic [23:0] comparator_word(input logic [23:0] states);
    for (int i = 0; i < 8; i++) comparator_word[3 * i +: 3] = bits_of_state(states[3 * i +: 3]);
  endfunction

  logic [23:0] own_received  = '0;
  logic [23:0] port_received = '0;
  logic        received_valid = 1'b0;
  int          sent_word = -1;

  always @(posedge clk156) sent_word <= data_word;

  always_ff @(posedge rx_clk312) begin
    second         <= ~second;
    received_valid <= feeding && second;
    if (second) begin
      own_received  <= comparator_word(own_word);
      port_received <= comparator_word(port_word);
      if (corrupt && sent_word == 120) own_received[3 * 4 +: 3] <= 3'b000;
    end
  end

  // ----------------------------------------------------------------------------
  // Receivers: the own stream checked, the port stream both ways
  // ----------------------------------------------------------------------------

  logic [31:0] words       [3];
  logic [1:0]  code_error  [3];
  logic        idle        [3];
  logic        valid       [3];
  logic        first       [3];
  logic        words_hunt  [3];
  logic        locked      [3];
  logic        clean_event [3];
  logic [15:0] word_errors [3];
  logic [15:0] code_errors [3];

  word_receiver #(.EXTERNAL_WORDS(0)) own_receiver (
    .rx_clk312        (rx_clk312),
    .rst_n            (rst_n),
    .word             (own_received),
    .word_valid       (received_valid),
    .hunt             (1'b0),
    .enable           (1'b1),
    .words            (words[0]),
    .words_code_error (code_error[0]),
    .words_idle       (idle[0]),
    .words_valid      (valid[0]),
    .words_first      (first[0]),
    .words_hunt       (words_hunt[0]),
    .locked           (locked[0]),
    .clean_event      (clean_event[0]),
    .word_errors      (word_errors[0]),
    .code_errors      (code_errors[0])
  );

  word_receiver #(.EXTERNAL_WORDS(0)) port_checked (
    .rx_clk312        (rx_clk312),
    .rst_n            (rst_n),
    .word             (port_received),
    .word_valid       (received_valid),
    .hunt             (1'b0),
    .enable           (1'b1),
    .words            (words[1]),
    .words_code_error (code_error[1]),
    .words_idle       (idle[1]),
    .words_valid      (valid[1]),
    .words_first      (first[1]),
    .words_hunt       (words_hunt[1]),
    .locked           (locked[1]),
    .clean_event      (clean_event[1]),
    .word_errors      (word_errors[1]),
    .code_errors      (code_errors[1])
  );

  word_receiver #(.EXTERNAL_WORDS(1)) port_receiver (
    .rx_clk312        (rx_clk312),
    .rst_n            (rst_n),
    .word             (port_received),
    .word_valid       (received_valid),
    .hunt             (1'b0),
    .enable           (1'b1),
    .words            (words[2]),
    .words_code_error (code_error[2]),
    .words_idle       (idle[2]),
    .words_valid      (valid[2]),
    .words_first      (first[2]),
    .words_hunt       (words_hunt[2]),
    .locked           (locked[2]),
    .clean_event      (clean_event[2]),
    .word_errors      (word_errors[2]),
    .code_errors      (code_errors[2])
  );

  // ----------------------------------------------------------------------------
  // Printing
  // ----------------------------------------------------------------------------

  int clean_events [3] = '{0, 0, 0};

  always @(posedge clk156) begin
    #1;
    if (rst_n) begin
      $write("tx %0d", mode);
      for (int i = 0; i < 8; i++) $write(" %0d", own_word[3 * i +: 3]);
      for (int i = 0; i < 8; i++) $write(" %0d", port_word[3 * i +: 3]);
      $write("\n");
    end
  end

  // Pairs taken from the port, read as the clock edge takes them
  always @(posedge clk156) begin
    if (rst_n) begin
      $display("ready %0d %0d %0d %0d %0d", run, own_ready, port_ready, port_valid,
               (port_ready && port_valid) ? {offered_second, offered_first} : 32'd0);
    end
  end

  always @(posedge rx_clk312) begin
    for (int n = 0; n < 3; n++) begin
      if (valid[n]) $display("pair %0d %0d %0d %0d %0d %0d %0d", n, first[n], idle[n], code_error[n],
                             words[n][15:0], words[n][31:16], words_hunt[n]);
      if (clean_event[n]) clean_events[n]++;
    end
  end

  initial begin
    corrupt = $test$plusargs("corrupt");
    rst_n   = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge clk156);
    feeding = 1'b1;
    repeat (3) @(negedge clk156);
    mode = SRC_SYNC;
    @(negedge clk156);
    mode = SRC_WORD;
    for (int n = 0; n < DATA_WORDS; n++) begin
      data_word = n;
      @(negedge clk156);
    end
    data_word = -1;
    mode      = SRC_HOLD;
    feeding   = 1'b0;
    repeat (DRAIN) @(negedge clk156);
    for (int n = 0; n < 3; n++) begin
      $display("counts %0d %0d %0d %0d %0d", n, word_errors[n], code_errors[n], locked[n], clean_events[n]);
    end
    $finish;
  end

endmodule
