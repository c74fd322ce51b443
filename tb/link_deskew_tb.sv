// ==============================================================================
// link_deskew_tb.sv   link deskew over trio skew and receive phase, printed
// ==============================================================================

`timescale 1ps / 1ps

module link_deskew_tb;

  localparam longint UI           = 800;
  localparam longint WORD_CLOCK   = 6400;
  localparam longint RX_CYCLE     = 3200;
  localparam longint CLOCK_OFFSET = 300;          // word clock edges off the symbol grid
  localparam longint LEAD         = 160000;       // case or last stream's end to the next stream's first symbol
  localparam longint SWEEP_LEAD   = 96000;
  localparam longint JITTER       = 210;          // every second rx_clk312 edge, UI - S to UI + S cycles
  localparam int     PIPELINE     = 4;            // rx_clk312 cycles from a pair's last word to its valid
  localparam int     SWEEP_PAIRS  = 2;
  localparam int     SWEEP_SKEW   = 48;           // UI, the most either way
  localparam logic [31:0] IDLE_WORDS = 32'h312C_312C;

  logic              clk156 = 1'b0;
  logic [3:0]        rx_clk = '0;
  logic              rst_n  = 1'b0;
  logic [3:0][31:0]  rx_words = '0;
  logic [3:0][1:0]   rx_words_code_error = '0;
  logic [3:0]        rx_words_idle  = '0;
  logic [3:0]        rx_words_valid = '0;
  logic [3:0]        rx_words_first = '0;
  logic [3:0]        rx_words_hunt  = '0;
  logic              arm   = 1'b0;
  logic              clear = 1'b0;

  logic [127:0]      out_data;
  logic [7:0]        out_code_error;
  logic              out_valid;
  logic              align_start;
  logic              aligned;
  logic [3:0]        deskew_fail;
  logic [3:0]        fifo_error;
  logic [3:0][7:0]   arrival;

  link_deskew deskew (
    .clk156              (clk156),
    .rx_clk312           (rx_clk),
    .rst_n               (rst_n),
    .rx_words            (rx_words),
    .rx_words_code_error (rx_words_code_error),
    .rx_words_idle       (rx_words_idle),
    .rx_words_valid      (rx_words_valid),
    .rx_words_first      (rx_words_first),
    .rx_words_hunt       (rx_words_hunt),
    .arm                 (arm),
    .clear               (clear),
    .out_data            (out_data),
    .out_code_error      (out_code_error),
    .out_valid           (out_valid),
    .align_start         (align_start),
    .aligned             (aligned),
    .deskew_fail         (deskew_fail),
    .fifo_error          (fifo_error),
    .arrival             (arrival)
  );

  // ----------------------------------------------------------------------------
  // Streams
  // ----------------------------------------------------------------------------
  // Each trio receives the same pairs of a stream, its symbols late by its
  // skew. Its rx_clk312 edges sit at phase + 3.2 ns * i after the case
  // origin, and every even edge ends a receive word, so a pair leaves
  // PIPELINE cycles after the first word end at or after its last symbol.
  // Pairs are sent until stop, as the receiver puts out pairs until its hunt
  // toggles; beats past the stream's data beats are idle pairs.

  int     case_number = 0;
  int     stream_id   = 0;
  longint origin      = 0;
  longint phase [4]   = '{0, 0, 0, 0};
  longint skew [4]    = '{0, 0, 0, 0};
  longint start       = 0;
  longint stop        = 0;
  int     beats       = 0;
  int     idle_beat   = -1;
  int     mixed_beat  = -1;
  int     mixed_trio  = 0;
  int     error_beat  = -1;
  int     error_trio  = 0;
  int     dead_trio   = -1;
  int     dead_after  = 0;
  logic   jitter      = 1'b0;
  logic   clocks_on   = 1'b0;
  logic   streaming   = 1'b0;
  int     edge_index [4];
  int     next_pair [4];
  int     next_edge [4];

  function automatic logic [15:0] word_value(input int stream, input int beat, input int index);
    word_value = 16'((stream * 52711 + beat * 8 + index) * 40503 + 12345);
  endfunction

  function automatic int emission_edge(input int trio, input int pair);
    longint complete;
    complete = start + skew[trio] + (14 * pair + 14) * UI - phase[trio];
    emission_edge = int'(2 * ((complete + WORD_CLOCK - 1) / WORD_CLOCK) + PIPELINE);
  endfunction

  initial begin
    #(CLOCK_OFFSET);
    forever #(WORD_CLOCK / 2) clk156 = ~clk156;
  end

  for (genvar t = 0; t < 4; t++) begin : trio
    initial forever begin
      wait (clocks_on);
      for (int i = 0; clocks_on; i++) begin
        #(origin + phase[t] + RX_CYCLE * i + ((jitter && i % 2 == 1) ? JITTER : 0) - $time);
        edge_index[t] = i;
        rx_clk[t] = 1'b1;
        #(RX_CYCLE / 2);
        rx_clk[t] = 1'b0;
      end
    end

    always @(posedge rx_clk[t]) begin
      int k;
      rx_words_valid[t] <= 1'b0;
      rx_words_first[t] <= 1'b0;
      if (streaming && edge_index[t] == next_edge[t] && phase[t] + RX_CYCLE * next_edge[t] < stop
          && !(t == dead_trio && next_pair[t] >= dead_after)) begin
        k = next_pair[t];
        rx_words_valid[t] <= 1'b1;
        rx_words_first[t] <= (k == 0);
        if (k >= beats || k == idle_beat || (k == mixed_beat && t == mixed_trio)) begin
          rx_words[t]            <= IDLE_WORDS;
          rx_words_idle[t]       <= 1'b1;
          rx_words_code_error[t] <= 2'b00;
        end else begin
          rx_words[t]            <= {word_value(stream_id, k, t + 4), word_value(stream_id, k, t)};
          rx_words_idle[t]       <= 1'b0;
          rx_words_code_error[t] <= (k == error_beat && t == error_trio) ? 2'b10 : 2'b00;
        end
        next_pair[t] = k + 1;
        next_edge[t] = emission_edge(t, k + 1);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Beats out
  // ----------------------------------------------------------------------------

  logic quiet = 1'b0;

  int sweep_skews [21] = '{0, 8, -8, 16, -16, 17, -17, 18, -18, 24, -24, 32, -32, 38, -38, 39, -39, 40, -40,
                           48, -48};

  always @(posedge clk156) begin
    if (rst_n && out_valid && !quiet)
      $display("beat %0d %0d %032h %02h", case_number, stream_id, out_data, out_code_error);
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  task automatic wait_until(input longint moment);
    if (moment > $time) #(moment - $time);
  endtask

  // Phases of the four rx_clk312, and the origin's place against the word clock
  task automatic begin_case(input longint phase0, input longint phase1, input longint phase2,
                            input longint phase3, input logic jittered, input longint shift);
    streaming = 1'b0;
    clocks_on = 1'b0;
    rst_n     = 1'b0;
    #20000;
    case_number = case_number + 1;
    phase       = '{phase0, phase1, phase2, phase3};
    jitter      = jittered;
    dead_trio   = -1;
    origin      = ($time / WORD_CLOCK + 2) * WORD_CLOCK + shift;
    clocks_on   = 1'b1;
    #(origin - $time + 30000);
    rst_n = 1'b1;
  endtask

  // Skews in UI, a stream lead after the case origin or after the last stream's stop
  task automatic begin_stream(input longint skew0, input longint skew1, input longint skew2,
                              input longint skew3, input int data_beats, input longint length,
                              input longint lead = LEAD);
    @(negedge clk156);
    stream_id  = stream_id + 1;
    skew       = '{skew0 * UI, skew1 * UI, skew2 * UI, skew3 * UI};
    start      = ((stop > 0) ? stop : 0) + lead;
    stop       = start + length;
    beats      = data_beats;
    idle_beat  = -1;
    mixed_beat = -1;
    error_beat = -1;
    for (int t = 0; t < 4; t++) begin
      next_pair[t] = 0;
      next_edge[t] = emission_edge(t, 0);
    end
    rx_words_hunt = {4{stream_id[0]}};
    streaming     = 1'b1;

    // The link sequencer's release comes well ahead of the first pairs
    wait_until(origin + start - 40000);
    @(negedge clk156);
    arm = 1'b1;
    @(negedge clk156);
    arm = 1'b0;
  endtask

  task automatic end_stream(input string label);
    wait_until(origin + stop + 60000);
    @(negedge clk156);
    $display("result %0d %0d %s %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", case_number,
             stream_id, label, deskew_fail, fifo_error, aligned, arrival[0], arrival[1], arrival[2], arrival[3],
             beats, idle_beat, mixed_beat, mixed_trio, error_beat, error_trio, dead_trio, dead_after);
  endtask

  task automatic pulse_clear();
    @(negedge clk156);
    clear = 1'b1;
    @(negedge clk156);
    clear = 1'b0;
    repeat (8) @(negedge clk156);
  endtask

  initial begin
    $display("bench %0d %0d %0d %0d %0d %0d %0d", UI, WORD_CLOCK, RX_CYCLE, PIPELINE, SWEEP_LEAD,
             CLOCK_OFFSET + WORD_CLOCK / 2, deskew.ARRIVAL_LIMIT);
    #20000;
    $display("reset %h %h %h %h %h %h %h %h", out_valid, out_data, out_code_error, align_start, aligned,
             deskew_fail, fifo_error, arrival);

    // Skew sweep: trio 2 late (or early) by s UI, the others together, at
    // every receive phase of both and every place against the word clock
    quiet = 1'b1;
    foreach (sweep_skews[n]) begin
      for (int reference = 0; reference < 8; reference++) begin
        for (int moved = 0; moved < 8; moved++) begin
          for (int shift = 0; shift < 8; shift++) begin
            begin_case(reference * UI, reference * UI, moved * UI, reference * UI, 1'b0, shift * UI);
            stop = 0;
            begin_stream(0, 0, sweep_skews[n], 0, SWEEP_PAIRS, (14 * SWEEP_PAIRS + SWEEP_SKEW + 32) * UI,
                         SWEEP_LEAD);
            wait_until(origin + stop + 40000);
            @(negedge clk156);
            $display("sweep %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", sweep_skews[n], reference,
                     moved, shift, origin, deskew_fail, fifo_error, aligned, arrival[0], arrival[1],
                     arrival[2], arrival[3]);
          end
        end
      end
    end
    quiet = 1'b0;

    // Matched trios, each receive phase, jittered clocks
    for (int p = 0; p < 8; p++) begin
      begin_case(p * UI, ((p + 3) % 8) * UI, ((p + 5) % 8) * UI, ((p + 6) % 8) * UI, 1'b1, 0);
      stop = 0;
      begin_stream(0, 0, 0, 0, 120, 14 * 124 * UI);
      end_stream("matched");
    end

    // Largest aligned skew, 16 UI between the earliest and the latest trio
    for (int p = 0; p < 8; p++) begin
      begin_case(p * UI, ((p + 1) % 8) * UI, ((p + 4) % 8) * UI, ((p + 7) % 8) * UI, 1'b1, 0);
      stop = 0;
      begin_stream(0, 16, 8, 3, 120, 14 * 124 * UI);
      end_stream("spread");
      begin_stream(16, 0, 5, 11, 120, 14 * 124 * UI);
      end_stream("spread");
    end

    // Idle, mixed idle and code error beats
    begin_case(0, 2 * UI, 4 * UI, 6 * UI, 1'b0, 0);
    stop = 0;
    begin_stream(0, 4, 9, 2, 60, 14 * 64 * UI);
    idle_beat  = 10;
    mixed_beat = 20;
    mixed_trio = 1;
    error_beat = 30;
    error_trio = 2;
    end_stream("marked");

    // Skew beyond the limit, late and early, then a sync word that aligns
    begin_case(UI, 3 * UI, 5 * UI, 7 * UI, 1'b0, 0);
    stop = 0;
    begin_stream(0, 0, 0, 45, 40, 14 * 44 * UI);
    end_stream("late");
    begin_stream(0, 45, 45, 45, 40, 14 * 44 * UI);
    end_stream("early");
    begin_stream(2, 0, 7, 4, 80, 14 * 84 * UI);
    end_stream("again");

    // A trio that stops: the others overflow, the clear empties the flags
    begin_case(0, 0, 0, 0, 1'b0, 0);
    stop = 0;
    begin_stream(0, 0, 0, 0, 60, 14 * 64 * UI);
    dead_trio  = 3;
    dead_after = 20;
    end_stream("dead");
    pulse_clear();
    $display("cleared %0d %0d", case_number, fifo_error);
    dead_trio = -1;
    begin_stream(3, 0, 0, 6, 60, 14 * 64 * UI);
    end_stream("after");

    $finish;
  end

endmodule
