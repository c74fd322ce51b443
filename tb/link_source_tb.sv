// ==============================================================================
// link_source_tb.sv   user beats and PRBS15 beats to four trios, printed
// ==============================================================================

`timescale 1ps / 1ps

module link_source_tb;

  localparam logic [6:0] CADENCE = 7'b1101010;     // pairs taken in seven word clocks

  logic             clk   = 1'b0;
  logic             rst_n = 1'b0;
  logic             prbs_select = 1'b0;
  logic             restart = 1'b0;
  logic [127:0]     user_data = '0;
  logic             user_valid = 1'b0;
  logic             user_ready;
  logic [3:0]       tx_ready = '0;
  logic [3:0][31:0] tx_words;
  logic [3:0]       tx_valid;

  link_source source (
    .clk         (clk),
    .rst_n       (rst_n),
    .prbs_select (prbs_select),
    .restart     (restart),
    .user_data   (user_data),
    .user_valid  (user_valid),
    .user_ready  (user_ready),
    .tx_ready    (tx_ready),
    .tx_words    (tx_words),
    .tx_valid    (tx_valid)
  );

  always #3200 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Every clock, as the trios see it before the edge
  // ----------------------------------------------------------------------------

  int clock_count = 0;

  always @(posedge clk) begin
    clock_count <= clock_count + 1;
    if (rst_n)
      $display("clock %0d %0d %0d %0d %0d %0d %0d %h %h %h %h %h", clock_count, prbs_select, restart, tx_ready,
               user_valid, user_ready, tx_valid, tx_words[0], tx_words[1], tx_words[2], tx_words[3], user_data);
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Ready follows the gearbox cadence, and some clocks take one trio's ready
  // away.

  task automatic run(input int clocks, input int skipped_trio_every);
    for (int n = 0; n < clocks; n++) begin
      @(negedge clk);
      tx_ready   = CADENCE[n % 7] ? 4'hF : 4'h0;
      if (skipped_trio_every > 0 && n % skipped_trio_every == 3) tx_ready[n % 4] = 1'b0;
      user_valid = (n % 5 != 4);
      for (int w = 0; w < 8; w++) user_data[16 * w +: 16] = 16'(n * 8 + w + 1);
    end
    @(negedge clk);
    tx_ready = '0;
  endtask

  initial begin
    @(negedge clk);
    $display("reset %0d %0d %h", user_ready, tx_valid, tx_words);
    rst_n = 1'b1;
    @(negedge clk);

    // User beats
    run(120, 11);

    // PRBS beats from reset, then restarted
    prbs_select = 1'b1;
    run(200, 13);
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    run(60, 0);

    // Restart in a clock that takes a beat
    @(negedge clk);
    restart  = 1'b1;
    tx_ready = 4'hF;
    @(negedge clk);
    restart = 1'b0;
    run(30, 0);

    // Back to the user port
    prbs_select = 1'b0;
    run(30, 0);
    $finish;
  end

endmodule
