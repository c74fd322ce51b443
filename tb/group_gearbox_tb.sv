// ==============================================================================
// group_gearbox_tb.sv   7:8 gearboxes back to back at every offset
// ==============================================================================

`timescale 1ps / 1ps

module group_gearbox_tb;
  import trio_pkg::FLIP;

  localparam int          RUN_CLOCKS  = 120;
  localparam int          DELAY_WORDS = 3;
  localparam int          CASES       = 9;
  localparam logic [23:0] SYNC        = {3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd3, FLIP};

  logic        clk    = 1'b0;          // word clock, 6.4 ns
  logic        rx_clk = 1'b0;          // receive clock, 3.2 ns
  logic        rst_n;
  int          case_index = 0;
  logic [2:0]  offset = '0;
  int          drop_at = -1;

  logic        tx_start = 1'b0;
  logic [41:0] tx_pair;
  logic        pair_valid;
  logic        pair_ready;
  logic [23:0] tx_slots;
  logic        tx_valid;
  logic        underflow;

  logic        rx_start;
  logic [23:0] rx_slots;
  logic        rx_valid;
  logic [41:0] rx_pair;
  logic        rx_pair_valid;

  group_gearbox_tx transmit (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (tx_start),
    .pair        (tx_pair),
    .pair_valid  (pair_valid),
    .pair_ready  (pair_ready),
    .slots       (tx_slots),
    .slots_valid (tx_valid),
    .underflow   (underflow)
  );

  group_gearbox_rx receive (
    .clk         (rx_clk),
    .rst_n       (rst_n),
    .start       (rx_start),
    .offset      (offset),
    .slots       (rx_slots),
    .slots_valid (rx_valid),
    .pair        (rx_pair),
    .pair_valid  (rx_pair_valid)
  );

  always #3200 clk = ~clk;

  initial begin
    #800;
    forever #1600 rx_clk = ~rx_clk;
  end

  // ----------------------------------------------------------------------------
  // Pair source
  // ----------------------------------------------------------------------------
  // Group g carries (g * 40503) mod 65536 in base 5, the most significant
  // digit first, so that every digit moves from group to group.

  int pairs_sent = 0;
  int takes      = 0;

  function automatic logic [20:0] group_of(input int g);
    int value;
    value = (g * 40503) % 65536;
    for (int i = 6; i >= 0; i--) begin
      group_of[3 * i +: 3] = 3'(value % 5);
      value                = value / 5;
    end
  endfunction

  assign tx_pair    = {group_of(2 * pairs_sent + 1), group_of(2 * pairs_sent)};
  assign pair_valid = (takes != drop_at);

  always @(posedge clk) begin
    if (rst_n) begin
      $write("tx %0d %0d %0d %0d %0d", case_index, tx_start, pair_ready, underflow, tx_valid);
      for (int i = 0; i < 8; i++) $write(" %0d", tx_slots[3 * i +: 3]);
      $write("\n");
      if (pair_ready && pair_valid) begin
        $write("sent %0d", case_index);
        for (int i = 0; i < 14; i++) $write(" %0d", tx_pair[3 * i +: 3]);
        $write("\n");
        pairs_sent <= pairs_sent + 1;
      end
      if (pair_ready) takes <= takes + 1;
    end
  end

  // ----------------------------------------------------------------------------
  // Delay and framing
  // ----------------------------------------------------------------------------
  // The receive word is shifted by offset slots against the transmit word,
  // and the word ahead of the first data word carries the sync word.

  logic [23:0] delay_slots [DELAY_WORDS];
  logic        delay_valid [DELAY_WORDS];
  logic [23:0] current;
  logic [23:0] previous;
  logic [23:0] framed;
  logic        framed_start;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < DELAY_WORDS; k++) begin
        delay_slots[k] <= {8{FLIP}};
        delay_valid[k] <= 1'b0;
      end
    end else begin
      delay_slots[0] <= tx_slots;
      delay_valid[0] <= tx_valid;
      for (int k = 1; k < DELAY_WORDS; k++) begin
        delay_slots[k] <= delay_slots[k - 1];
        delay_valid[k] <= delay_valid[k - 1];
      end
    end
  end

  assign current      = delay_valid[DELAY_WORDS - 2] ? delay_slots[DELAY_WORDS - 2] : SYNC;
  assign previous     = delay_valid[DELAY_WORDS - 1] ? delay_slots[DELAY_WORDS - 1] : SYNC;
  assign framed       = 24'({current, previous} >> (3 * (8 - offset)));
  assign framed_start = delay_valid[DELAY_WORDS - 2] && !delay_valid[DELAY_WORDS - 1];

  // ----------------------------------------------------------------------------
  // Receive side, a word every other clock
  // ----------------------------------------------------------------------------

  logic phase;
  logic started;
  int   words_seen;

  always @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= 1'b0;
      rx_slots <= '0;
      rx_valid <= 1'b0;
      rx_start <= 1'b0;
    end else begin
      phase    <= ~phase;
      rx_valid <= phase;
      rx_start <= phase && framed_start;
      if (phase) rx_slots <= framed;
    end
  end

  always @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) begin
      started    <= 1'b0;
      words_seen <= 0;
    end else begin
      if (rx_valid && (rx_start || started)) begin
        started    <= 1'b1;
        words_seen <= words_seen + 1;
        $write("rxword %0d %0d", case_index, rx_start);
        for (int i = 0; i < 8; i++) $write(" %0d", rx_slots[3 * i +: 3]);
        $write("\n");
      end
      if (rx_pair_valid) begin
        $write("rxpair %0d %0d", case_index, words_seen);
        for (int i = 0; i < 14; i++) $write(" %0d", rx_pair[3 * i +: 3]);
        $write("\n");
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Offsets 0 to 7, then one pair missing at offset 5
  // ----------------------------------------------------------------------------

  initial begin
    for (int n = 0; n < CASES; n++) begin
      @(negedge clk);
      rst_n      = 1'b0;
      case_index = n;
      offset     = (n < 8) ? 3'(n) : 3'd5;
      drop_at    = (n < 8) ? -1 : 9;
      pairs_sent = 0;
      takes      = 0;
      @(negedge clk);
      rst_n = 1'b1;
      repeat (3) @(negedge clk);
      tx_start = 1'b1;
      @(negedge clk);
      tx_start = 1'b0;
      repeat (RUN_CLOCKS) @(negedge clk);
    end
    $finish;
  end

endmodule
