// ==============================================================================
// link_checker_tb.sv   PRBS15 beats corrupted into the link checker, printed
// ==============================================================================

`timescale 1ps / 1ps

module link_checker_tb;

  localparam int CLEAN_BEATS    = 600;
  localparam int CORRUPT_BEATS  = 400;
  localparam int SATURATE_BEATS = 8300;

  logic             clk   = 1'b0;
  logic             rst_n = 1'b0;
  logic             step  = 1'b0;
  logic             restart = 1'b0;
  logic [3:0][31:0] pairs;
  logic [127:0]     beat;
  logic [127:0]     flip = '0;
  logic             invert = 1'b0;
  logic [7:0]       code_error = '0;
  logic             clear = 1'b0;
  logic             enable = 1'b0;
  logic             prbs_select = 1'b1;
  logic             locked;
  logic [15:0]      word_errors;
  logic [15:0]      code_errors;

  // The link's own source makes the beats
  link_source source (
    .clk         (clk),
    .rst_n       (rst_n),
    .prbs_select (1'b1),
    .restart     (restart),
    .user_data   ('0),
    .user_valid  (1'b0),
    .user_ready  (),
    .tx_ready    ({4{step}}),
    .tx_words    (pairs),
    .tx_valid    ()
  );

  for (genvar t = 0; t < 4; t++) begin : trio
    assign beat[16 * t +: 16]       = pairs[t][15:0];
    assign beat[16 * (t + 4) +: 16] = pairs[t][31:16];
  end

  link_checker beat_checker (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear),
    .enable      (enable),
    .prbs_select (prbs_select),
    .valid       (step),
    .beat        (invert ? ~beat : beat ^ flip),
    .code_error  (code_error),
    .locked      (locked),
    .word_errors (word_errors),
    .code_errors (code_errors)
  );

  always #3200 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Beats
  // ----------------------------------------------------------------------------
  // A beat is sent after gap idle clocks, with its bits flipped by mask in
  // word corrupt_word and the code-error flags errors.

  task automatic send(input int gap, input int corrupt_word, input logic [15:0] mask, input logic [7:0] errors);
    repeat (gap) begin
      @(negedge clk);
      step       = 1'b0;
      flip       = '0;
      code_error = '0;
    end
    @(negedge clk);
    step       = 1'b1;
    flip       = '0;
    code_error = errors;
    if (corrupt_word >= 0) flip[16 * corrupt_word +: 16] = mask;
  endtask

  task automatic report(input string name);
    @(negedge clk);
    step       = 1'b0;
    flip       = '0;
    code_error = '0;
    @(negedge clk);
    $display("result %s %0d %0d %0d", name, locked, word_errors, code_errors);
  endtask

  task automatic begin_run();
    @(negedge clk);
    step    = 1'b0;
    restart = 1'b1;
    clear   = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    clear   = 1'b0;
    enable  = 1'b1;
  endtask

  int corrupt_beat [5]  = '{1, 37, 38, 200, 399};
  int corrupt_word [5]  = '{7, 0, 3, 5, 2};
  logic [15:0] corrupt_mask [5] = '{16'h0001, 16'hFFFF, 16'h8000, 16'h0420, 16'h0100};
  int error_beat [3]    = '{0, 50, 51};
  logic [7:0] error_bits [3] = '{8'h81, 8'h10, 8'hFF};

  initial begin
    @(negedge clk);
    $display("reset %0d %0d %0d", locked, word_errors, code_errors);
    rst_n = 1'b1;

    // Clean beats, with gaps
    begin_run();
    for (int n = 0; n < CLEAN_BEATS; n++) send(n % 3 == 1 ? 1 : 0, -1, '0, '0);
    report("clean");

    // Known words and code flags
    begin_run();
    foreach (corrupt_beat[i]) $display("corrupt %0d %0d %0d", corrupt_beat[i], corrupt_word[i], corrupt_mask[i]);
    foreach (error_beat[i]) $display("flags %0d %0d", error_beat[i], error_bits[i]);
    for (int n = 0; n < CORRUPT_BEATS; n++) begin
      int word;
      logic [15:0] mask;
      logic [7:0] errors;
      word   = -1;
      mask   = '0;
      errors = '0;
      foreach (corrupt_beat[i]) if (corrupt_beat[i] == n) begin
        word = corrupt_word[i];
        mask = corrupt_mask[i];
      end
      foreach (error_beat[i]) if (error_beat[i] == n) errors = error_bits[i];
      send(n % 2, word, mask, errors);
    end
    report("corrupted");

    // Enable dropped and raised with the stream running on: the counts hold
    // and the checker seeds again
    enable = 1'b0;
    for (int n = 0; n < 20; n++) send(0, -1, '0, '0);
    report("dropped");
    enable = 1'b1;
    for (int n = 0; n < 100; n++) send(0, (n == 40) ? 4 : -1, 16'h0002, (n == 60) ? 8'h02 : 8'h00);
    report("raised");

    // A clear empties the counts
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    report("cleared");

    // User beats: code flags counted, words not compared
    begin_run();
    prbs_select = 1'b0;
    for (int n = 0; n < 50; n++) send(0, n % 8, 16'hFFFF, (n == 10) ? 8'h0F : 8'h00);
    report("user");
    prbs_select = 1'b1;

    // Every word after the seed beat wrong
    begin_run();
    send(0, -1, '0, '0);
    @(negedge clk);
    invert = 1'b1;
    for (int n = 0; n < SATURATE_BEATS; n++) send(0, -1, '0, 8'hFF);
    report("saturated");
    $finish;
  end

endmodule
