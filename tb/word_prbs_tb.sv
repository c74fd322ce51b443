// ==============================================================================
// word_prbs_tb.sv   PRBS15 words and their checker, printed
// ==============================================================================

`timescale 1ps / 1ps

module word_prbs_tb;

  localparam int PRINTED_WORDS  = 400;
  localparam int CLEAN_WORDS    = 1000;
  localparam int CORRUPT_WORDS  = 800;
  localparam int SATURATE_WORDS = 65600;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        step = 1'b0;
  logic        check = 1'b0;
  logic [15:0] mask = '0;
  logic        invert = 1'b0;
  logic [15:0] word;
  logic [15:0] received;
  logic        locked;
  logic [15:0] error_count;

  int          corrupt_at [4] = '{100, 101, 250, 700};
  logic [15:0] corrupt_mask [4] = '{16'h0001, 16'hFFFF, 16'h8000, 16'h0420};

  word_prbs source (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (step),
    .word   (word)
  );

  assign received = invert ? ~word : word ^ mask;

  word_checker prbs_checker (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (check),
    .valid       (step),
    .word        (received),
    .locked      (locked),
    .error_count (error_count)
  );

  always #3200 clk = ~clk;

  task automatic restart();
    @(negedge clk);
    step   = 1'b0;
    check  = 1'b0;
    mask   = '0;
    invert = 1'b0;
    rst_n  = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // One word into the checker after gap idle clocks
  task automatic send(input int gap, input logic [15:0] flip);
    repeat (gap) begin
      @(negedge clk);
      step = 1'b0;
    end
    @(negedge clk);
    step = 1'b1;
    mask = flip;
  endtask

  function automatic logic [15:0] flip_of(input int index);
    flip_of = '0;
    foreach (corrupt_at[n]) if (corrupt_at[n] == index) flip_of = corrupt_mask[n];
  endfunction

  task automatic report(input string name);
    @(negedge clk);
    step = 1'b0;
    mask = '0;
    @(negedge clk);
    $display("%s %0d %0d", name, locked, error_count);
  endtask

  initial begin
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    // Generator words, with enable low in some clocks
    for (int n = 0; n < PRINTED_WORDS; n++) begin
      @(negedge clk);
      step = 1'b0;
      if (n % 5 == 2 || n % 11 == 7) @(negedge clk);
      step = 1'b1;
      @(posedge clk);
      $display("word %0d", word);
    end

    // Clean stream, a word every clock
    restart();
    check = 1'b1;
    for (int n = 0; n < CLEAN_WORDS; n++) send(0, '0);
    report("clean");

    // Known words corrupted, a word every other clock
    restart();
    check = 1'b1;
    foreach (corrupt_at[n]) $display("corrupt %0d %0d", corrupt_at[n], corrupt_mask[n]);
    for (int n = 0; n < CORRUPT_WORDS; n++) send(1, flip_of(n));
    report("corrupted");

    // Enable dropped and raised while the stream runs on
    restart();
    check = 1'b1;
    for (int n = 0; n < 300; n++) send(0, (n == 60) ? 16'h0100 : 16'h0000);
    report("before_drop");
    check = 1'b0;
    for (int n = 0; n < 20; n++) send(0, '0);
    report("dropped");
    check = 1'b1;
    for (int n = 0; n < 300; n++) send(n % 2, (n == 150 || n == 151) ? 16'h4000 : 16'h0000);
    report("raised");

    // Every word after the seed wrong
    restart();
    check = 1'b1;
    send(0, '0);
    @(negedge clk);
    invert = 1'b1;
    repeat (SATURATE_WORDS) @(negedge clk);
    report("saturated");
    $finish;
  end

endmodule
