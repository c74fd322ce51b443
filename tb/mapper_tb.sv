// ==============================================================================
// mapper_tb.sv   every word and group through the mappers, printed
// ==============================================================================

`timescale 1ns / 1ps

module mapper_tb;

  localparam int WORDS       = 65536;
  localparam int GROUPS      = 78125;
  localparam int BACKGROUNDS = 64;

  logic [15:0] word;
  logic [20:0] group;
  logic [15:0] returned;
  logic        returned_error;
  logic [20:0] received;
  logic [15:0] received_word;
  logic        received_error;
  logic [20:0] background;
  logic [31:0] noise = 32'h2545_f491;
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;

  always #1 clk = ~clk;

  word_mapper mapper (
    .word  (word),
    .group (group)
  );

  word_demapper loopback (
    .clk        (clk),
    .rst_n      (rst_n),
    .group      (group),
    .word       (returned),
    .code_error (returned_error)
  );

  word_demapper demapper (
    .clk        (clk),
    .rst_n      (rst_n),
    .group      (received),
    .word       (received_word),
    .code_error (received_error)
  );

  // xorshift32 for the noise backgrounds
  function automatic logic [31:0] xorshift(input logic [31:0] state);
    logic [31:0] next;
    next     = state ^ (state << 13);
    next     = next ^ (next >> 17);
    xorshift = next ^ (next << 5);
  endfunction

  // Each input is held through the demapper's four clocks and read after them
  task automatic settle();
    repeat (4) @(posedge clk);
    #0.1;
  endtask

  // Groups print in octal, so symbol 0 is the last digit
  task automatic show_received(input string label);
    settle();
    $display("%s %o %h %0d", label, received, received_word, received_error);
  endtask

  initial begin
    #0.5 rst_n = 1'b1;

    // Mapper and loopback: word, group, word back, error
    for (int n = 0; n < WORDS; n++) begin
      word = 16'(n);
      settle();
      $display("word %h %o %h %0d", word, group, returned, returned_error);
    end

    // Every group of symbols 0 to 4, counted up in base 5 from symbol 6
    received = '0;
    for (int n = 0; n < GROUPS; n++) begin
      show_received("group");
      for (int i = 6; i >= 0; i--) begin
        if (received[3 * i +: 3] != 3'd4) begin
          received[3 * i +: 3] = received[3 * i +: 3] + 3'd1;
          break;
        end
        received[3 * i +: 3] = 3'd0;
      end
    end

    // Each symbol in turn set to 5, 6 and 7 over zeros, fours and noise
    for (int b = 0; b < BACKGROUNDS + 2; b++) begin
      if (b == 0)      background = '0;
      else if (b == 1) background = 21'o4444444;
      else begin
        noise      = xorshift(noise);
        background = noise[20:0];
      end
      for (int i = 0; i < 7; i++) begin
        for (int symbol = 5; symbol <= 7; symbol++) begin
          received             = background;
          received[3 * i +: 3] = 3'(symbol);
          show_received("high");
        end
      end
    end

    $finish;
  end

endmodule
