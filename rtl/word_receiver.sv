// ==============================================================================
// word_receiver.sv   word-mode framing, demapping, counts and PRBS15 check
// ==============================================================================

`timescale 1ns / 1ps

module word_receiver
  import trio_pkg::FLIP;
#(
  parameter int EXTERNAL_WORDS = 0
) (
  input  logic        rx_clk312,
  input  logic        rst_n,
  input  logic [23:0] word,             // comparator bits {ab, bc, ca} of sample 0 in bits 2:0
  input  logic        word_valid,
  input  logic        hunt,             // toggles for every new sync word
  input  logic        enable,           // taken with each word: its pairs are put out and counted
  output logic [31:0] words,            // first word in time in bits 15:0
  output logic [1:0]  words_code_error,
  output logic        words_idle,
  output logic        words_valid,
  output logic        words_first,
  output logic        words_hunt,       // hunt value of the framing
  output logic        locked,
  output logic        clean_event,      // first clean pair after the sync word
  output logic [15:0] word_errors,
  output logic [15:0] code_errors
);

  localparam logic [41:0] IDLE_PAIR = {14{FLIP}};

  logic [23:0] slots;
  logic        slots_valid;
  logic        start;
  logic [2:0]  offset;
  logic [41:0] pair;
  logic        pair_valid;
  logic [15:0] first_word;
  logic [15:0] second_word;
  logic        first_error;
  logic        second_error;
  logic        idle_pair;
  logic        pair_taken;

  logic        hunt_taken;
  logic        hunt_decoded;
  logic        hunt_framed;
  logic        enable_taken;
  logic        enable_decoded;
  logic        enable_framed;
  logic        framed;
  logic        live;
  logic        first_pending;

  logic [3:0]  taken_delay;
  logic [3:0]  first_delay;
  logic [3:0]  idle_delay;

  logic        data_pair;
  logic        second_pending;
  logic        check_valid;
  logic [15:0] check_word;
  logic        candidate;
  logic        clean;
  logic        clean_pair;
  logic [1:0]  new_errors;
  logic [4:0]  code_low_sum;
  logic [11:0] code_high_next;
  logic        code_high_full;

  // ----------------------------------------------------------------------------
  // Framing and groups
  // ----------------------------------------------------------------------------

  group_framer framer (
    .rx_clk312   (rx_clk312),
    .rst_n       (rst_n),
    .word        (word),
    .word_valid  (word_valid),
    .hunt        (hunt),
    .slots       (slots),
    .slots_valid (slots_valid),
    .start       (start),
    .offset      (offset),
    .found       ()
  );

  group_gearbox_rx gearbox (
    .clk         (rx_clk312),
    .rst_n       (rst_n),
    .start       (start),
    .offset      (offset),
    .slots       (slots),
    .slots_valid (slots_valid),
    .pair        (pair),
    .pair_valid  (pair_valid)
  );

  word_demapper first_demapper (
    .clk        (rx_clk312),
    .rst_n      (rst_n),
    .group      (pair[20:0]),
    .word       (first_word),
    .code_error (first_error)
  );

  word_demapper second_demapper (
    .clk        (rx_clk312),
    .rst_n      (rst_n),
    .group      (pair[41:21]),
    .word       (second_word),
    .code_error (second_error)
  );

  assign idle_pair = (pair == IDLE_PAIR);

  // ----------------------------------------------------------------------------
  // Hunt of the framing
  // ----------------------------------------------------------------------------
  // hunt_framed and enable_framed are the levels taken with a word, three
  // cycles on, which is when the framer acts on that word. A new hunt value
  // ends the framing, and the lock and the counts are cleared until the next
  // start. Pairs leave only from a framing that started while enabled, and
  // only while it stays enabled, so that the flips and held states of
  // training or idle, framed by an older sync word, never leave as pairs.

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) begin
      hunt_taken     <= 1'b0;
      hunt_decoded   <= 1'b0;
      hunt_framed    <= 1'b0;
      enable_taken   <= 1'b0;
      enable_decoded <= 1'b0;
      enable_framed  <= 1'b0;
      framed         <= 1'b0;
      live           <= 1'b0;
      first_pending  <= 1'b0;
      words_hunt     <= 1'b0;
    end else begin
      if (word_valid) begin
        hunt_taken   <= hunt;
        enable_taken <= enable;
      end
      hunt_decoded   <= hunt_taken;
      hunt_framed    <= hunt_decoded;
      enable_decoded <= enable_taken;
      enable_framed  <= enable_decoded;
      if (start) begin
        framed        <= 1'b1;
        live          <= enable_framed;
        first_pending <= 1'b1;
        words_hunt    <= hunt_framed;
      end else if (hunt_framed != words_hunt) begin
        framed        <= 1'b0;
        live          <= 1'b0;
        first_pending <= 1'b0;
      end else begin
        if (!enable_framed) live          <= 1'b0;
        if (pair_taken)     first_pending <= 1'b0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Pairs out
  // ----------------------------------------------------------------------------
  // The demappers give a pair's words four clocks after the gearbox, and
  // the flags of the pair are delayed to meet them. Every output is a flop.
  // The idle pair is no data and no code error.

  assign pair_taken = pair_valid && live;

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) begin
      taken_delay      <= '0;
      first_delay      <= '0;
      idle_delay       <= '0;
      words            <= '0;
      words_code_error <= '0;
      words_idle       <= 1'b0;
      words_valid      <= 1'b0;
      words_first      <= 1'b0;
    end else begin
      taken_delay <= {taken_delay[2:0], pair_taken};
      first_delay <= {first_delay[2:0], pair_taken && first_pending};
      idle_delay  <= {idle_delay[2:0], idle_pair};
      words_valid <= taken_delay[3];
      words_first <= first_delay[3];
      if (taken_delay[3]) begin
        words            <= {second_word, first_word};
        words_idle       <= idle_delay[3];
        words_code_error <= idle_delay[3] ? 2'b00 : {second_error, first_error};
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Word check
  // ----------------------------------------------------------------------------
  // The checker takes the first word of a data pair with it and the second in
  // the next cycle, which is free because pairs are at least two cycles
  // apart. Words from the port are the link's, so only the trio's own PRBS15
  // is checked here.

  assign data_pair   = words_valid && !words_idle;
  assign check_valid = data_pair || second_pending;
  assign check_word  = second_pending ? words[31:16] : words[15:0];

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) second_pending <= 1'b0;
    else        second_pending <= data_pair;
  end

  if (EXTERNAL_WORDS != 0) begin : no_check
    assign locked      = clean;
    assign word_errors = '0;
    assign clean_pair  = candidate;
  end else begin : prbs_check
    word_checker prbs15_check (
      .clk         (rx_clk312),
      .rst_n       (rst_n),
      .enable      (framed),
      .valid       (check_valid),
      .word        (check_word),
      .locked      (locked),
      .error_count (word_errors)
    );

    assign clean_pair = candidate && (word_errors == 16'd0);
  end

  // ----------------------------------------------------------------------------
  // Code errors and the clean pair
  // ----------------------------------------------------------------------------
  // Each group with a code error counts once, at most two a pair. The count
  // changes at most every second clock, so its upper part plus one is taken
  // from a register, which keeps the long carry out of the adding clock.
  //
  // A pair is clean when neither group is a code error and, for the own
  // PRBS15, the checker was seeded by an earlier pair. The checker's count
  // follows a word by two clocks, so the decision is taken a clock after the
  // pair, when the count holds every word before it.

  assign code_low_sum = {1'b0, code_errors[3:0]} + {3'd0, new_errors};

  always_ff @(posedge rx_clk312 or negedge rst_n) begin
    if (!rst_n) begin
      new_errors     <= '0;
      code_errors    <= '0;
      code_high_next <= 12'd1;
      code_high_full <= 1'b0;
      candidate      <= 1'b0;
      clean          <= 1'b0;
      clean_event    <= 1'b0;
    end else begin
      clean_event    <= 1'b0;
      new_errors     <= words_valid ? {1'b0, words_code_error[0]} + {1'b0, words_code_error[1]} : 2'd0;
      code_high_next <= code_errors[15:4] + 12'd1;
      code_high_full <= &code_errors[15:4];
      candidate      <= words_valid && (words_code_error == 2'b00)
                        && (EXTERNAL_WORDS != 0 || (!words_idle && locked));
      if (!framed) begin
        code_errors <= '0;
        clean       <= 1'b0;
      end else begin
        if (new_errors != 2'd0) begin
          if (!code_low_sum[4])    code_errors[3:0] <= code_low_sum[3:0];
          else if (code_high_full) code_errors      <= 16'hFFFF;
          else                     code_errors      <= {code_high_next, code_low_sum[3:0]};
        end
        if (clean_pair && !clean) begin
          clean       <= 1'b1;
          clean_event <= 1'b1;
        end
      end
    end
  end

endmodule
