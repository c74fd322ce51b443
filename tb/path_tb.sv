// ==============================================================================
// path_tb.sv   register path words at two clock ratios
// ==============================================================================

`timescale 1ps / 1ps

module path_tb;

  localparam int WORDS = 200;

  logic       slow = 1'b0;            // word clock, 6.4 ns
  logic       fast = 1'b0;            // receive clock, cycle from +cycle
  logic       rst_n;
  int         cycle_ps = 2990;

  logic       forward_valid = 1'b0;
  logic [6:0] forward_data  = '0;
  logic       forward_ready;
  logic       forward_out_valid;
  logic [6:0] forward_out;
  logic       back_valid = 1'b0;
  logic [6:0] back_data  = '0;
  logic       back_ready;
  logic       back_out_valid;
  logic [6:0] back_out;

  // Word clock to receive clock, and back
  reg_path #(.WIDTH(7)) forward (
    .src_clk (slow), .src_rst_n (rst_n), .src_valid (forward_valid), .src_data (forward_data),
    .src_ready (forward_ready), .dst_clk (fast), .dst_rst_n (rst_n), .dst_valid (forward_out_valid),
    .dst_data (forward_out)
  );

  reg_path #(.WIDTH(7)) back (
    .src_clk (fast), .src_rst_n (rst_n), .src_valid (back_valid), .src_data (back_data),
    .src_ready (back_ready), .dst_clk (slow), .dst_rst_n (rst_n), .dst_valid (back_out_valid),
    .dst_data (back_out)
  );

  initial begin
    if (!$value$plusargs("cycle=%d", cycle_ps)) cycle_ps = 2990;
    #700;
    forever begin
      fast = 1'b1;
      #(cycle_ps / 2);
      fast = 1'b0;
      #(cycle_ps - cycle_ps / 2);
    end
  end

  always #3200 slow = ~slow;

  // ----------------------------------------------------------------------------
  // Senders: a new word whenever the path is ready, values from a fixed LFSR
  // ----------------------------------------------------------------------------

  int forward_sent = 0;
  int back_sent    = 0;
  logic [15:0] forward_lfsr = 16'hACE1;
  logic [15:0] back_lfsr    = 16'h1D0F;

  always @(posedge slow) begin
    forward_valid <= 1'b0;
    if (rst_n && forward_ready && !forward_valid && forward_sent < WORDS) begin
      forward_valid <= 1'b1;
      forward_data  <= forward_lfsr[6:0];
      forward_lfsr  <= {forward_lfsr[14:0], forward_lfsr[15] ^ forward_lfsr[13] ^ forward_lfsr[12] ^ forward_lfsr[10]};
      forward_sent  <= forward_sent + 1;
      $display("forward sent %0d", forward_lfsr[6:0]);
    end
  end

  always @(posedge fast) begin
    back_valid <= 1'b0;
    if (rst_n && back_ready && !back_valid && back_sent < WORDS) begin
      back_valid <= 1'b1;
      back_data  <= back_lfsr[6:0];
      back_lfsr  <= {back_lfsr[14:0], back_lfsr[15] ^ back_lfsr[13] ^ back_lfsr[12] ^ back_lfsr[10]};
      back_sent  <= back_sent + 1;
      $display("back sent %0d", back_lfsr[6:0]);
    end
  end

  always @(posedge fast) if (forward_out_valid) $display("forward got %0d", forward_out);
  always @(posedge slow) if (back_out_valid) $display("back got %0d", back_out);

  initial begin
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    #(WORDS * 80000);
    $finish;
  end

endmodule
