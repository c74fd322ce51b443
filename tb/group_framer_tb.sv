// ==============================================================================
// group_framer_tb.sv   framer and receive gearbox at every sync offset
// ==============================================================================

`timescale 1ps / 1ps

module group_framer_tb;

  localparam int MAX_STATES = 4096;
  localparam int LATENCY    = 3;

  logic        rx_clk = 1'b0;          // receive clock, 3.2 ns
  logic        rst_n  = 1'b0;
  int          shift  = 0;
  int          states = 0;

  // Each entry is {hunt, ab, bc, ca} of one state
  logic [3:0]  stream [MAX_STATES];

  logic [23:0] word = '0;
  logic        word_valid = 1'b0;
  logic        hunt = 1'b0;

  logic [23:0] slots;
  logic        slots_valid;
  logic        start;
  logic [2:0]  offset;
  logic        found;
  logic [41:0] pair;
  logic        pair_valid;

  group_framer framer (
    .rx_clk312   (rx_clk),
    .rst_n       (rst_n),
    .word        (word),
    .word_valid  (word_valid),
    .hunt        (hunt),
    .slots       (slots),
    .slots_valid (slots_valid),
    .start       (start),
    .offset      (offset),
    .found       (found)
  );

  group_gearbox_rx receive (
    .clk         (rx_clk),
    .rst_n       (rst_n),
    .start       (start),
    .offset      (offset),
    .slots       (slots),
    .slots_valid (slots_valid),
    .pair        (pair),
    .pair_valid  (pair_valid)
  );

  always #1600 rx_clk = ~rx_clk;

  // ----------------------------------------------------------------------------
  // Framer outputs and pairs
  // ----------------------------------------------------------------------------
  // The outputs are read LATENCY cycles after each word_valid. A slots_valid
  // at any other cycle is counted as stray.

  logic [LATENCY-1:0] valid_delay;
  int                 words_out;
  int                 starts_seen;
  int                 stray;

  always @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) begin
      valid_delay <= '0;
      words_out   <= 0;
      starts_seen <= 0;
      stray       <= 0;
    end else begin
      valid_delay <= {valid_delay[LATENCY-2:0], word_valid};
      if (valid_delay[LATENCY-1]) begin
        $write("slots %0d %0d %0d %0d %0d %0d", shift, words_out, found, start, offset, slots_valid);
        for (int i = 0; i < 8; i++) $write(" %0d", slots[3 * i +: 3]);
        $write("\n");
        words_out <= words_out + 1;
      end else if (slots_valid || start) begin
        stray <= stray + 1;
      end
      if (start && slots_valid) starts_seen <= starts_seen + 1;
      if (pair_valid) begin
        $write("pair %0d %0d", shift, starts_seen);
        for (int i = 0; i < 14; i++) $write(" %0d", pair[3 * i +: 3]);
        $write("\n");
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Words of the stream from state shift on, one every second cycle
  // ----------------------------------------------------------------------------

  task automatic send_stream();
    for (int first = shift; first + 8 <= states; first += 8) begin
      @(negedge rx_clk);
      for (int i = 0; i < 8; i++) word[3 * i +: 3] = stream[first + i][2:0];
      hunt       = stream[first][3];
      word_valid = 1'b1;
      @(negedge rx_clk);
      word_valid = 1'b0;
    end
    repeat (2 * LATENCY + 4) @(negedge rx_clk);
  endtask

  initial begin
    if (!$value$plusargs("states=%d", states) || states > MAX_STATES) begin
      $display("error: +states=N of at most %0d is needed", MAX_STATES);
      $finish;
    end
    $readmemh("stream.hex", stream, 0, states - 1);
    for (int n = 0; n < 8; n++) begin
      @(negedge rx_clk);
      rst_n = 1'b0;
      shift = n;
      hunt  = 1'b0;
      @(negedge rx_clk);
      rst_n = 1'b1;
      send_stream();
      $display("stray %0d %0d", shift, stray);
    end
    $finish;
  end

endmodule
