// ==============================================================================
// trio_tb.sv   clocks and probes around the lane logic
// ==============================================================================

`timescale 1ps / 1ps

module trio_tb;

  // ----------------------------------------------------------------------------
  // Transmit clocks
  // ----------------------------------------------------------------------------
  // clk312 is the ck90 phase. Both clocks change in one blocking step, so
  // every flop on either clock samples before any of them updates.

  logic clk156 = 1'b0;
  logic clk312 = 1'b0;

  initial begin
    forever begin
      #1600;
      clk312 = 1'b1;
      clk156 = ~clk156;
      #1600;
      clk312 = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Receive clock
  // ----------------------------------------------------------------------------
  // The deserializer's clk312 runs only while the receiver is enabled (or
  // rx_free is set). Its cycles alternate between two lengths set by the
  // bench, and each start waits rx_phase_ps.

  logic rx_clk312 = 1'b0;
  logic rx_free   = 1'b0;
  int   rx_cycle_a_ps = 3200;
  int   rx_cycle_b_ps = 3200;
  int   rx_phase_ps   = 700;
  int   rx_cycle_ps;
  logic rx_second = 1'b0;

  logic rx_en;

  initial begin
    forever begin
      wait (rx_free || rx_en);
      #(rx_phase_ps);
      while (rx_free || rx_en) begin
        rx_cycle_ps = rx_second ? rx_cycle_b_ps : rx_cycle_a_ps;
        rx_second   = ~rx_second;
        rx_clk312   = 1'b1;
        #(rx_cycle_ps / 2);
        rx_clk312   = 1'b0;
        #(rx_cycle_ps - rx_cycle_ps / 2);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  // Declared unknown and cleared at time 0, so that the reset's negative edge
  // reaches every flop before the first clock
  logic        rst_n;
  initial rst_n = 1'b0;
  logic [23:0] tx_data;
  logic [11:0] rx_q = '0;
  logic [4:0]  ac_code;
  logic [4:0]  b_code;
  logic        tx_en;
  logic        pd_half;
  logic        late_rise = 1'b0;
  logic        late_fall = 1'b0;
  logic [2:0]  zq_p;
  logic [2:0]  zq_n;
  logic        zq_sel;
  logic        zq_chop;
  logic        zq_round_up;
  logic        zq_round_down;
  logic        zq_en;
  logic        zq_hi = 1'b0;
  logic [2:0]  cmp_raw = '0;
  logic [4:0]  trim_ab;
  logic [4:0]  trim_bc;
  logic [4:0]  trim_ca;
  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic        sync_hold = 1'b0;
  logic        sync_waiting;
  logic        tx_words_ready;
  logic [31:0] rx_words;
  logic [1:0]  rx_words_code_error;
  logic        rx_words_idle;
  logic        rx_words_valid;
  logic        rx_words_first;
  logic        rx_words_hunt;
  logic        cal_done;
  logic        cal_fail;

  trio_logic dut (
    .clk156              (clk156),
    .clk312              (clk312),
    .rx_clk312           (rx_clk312),
    .rst_n               (rst_n),
    .tx_data             (tx_data),
    .rx_q                (rx_q),
    .ac_code             (ac_code),
    .b_code              (b_code),
    .tx_en               (tx_en),
    .rx_en               (rx_en),
    .pd_half             (pd_half),
    .late_rise           (late_rise),
    .late_fall           (late_fall),
    .zq_p                (zq_p),
    .zq_n                (zq_n),
    .zq_sel              (zq_sel),
    .zq_chop             (zq_chop),
    .zq_round_up         (zq_round_up),
    .zq_round_down       (zq_round_down),
    .zq_en               (zq_en),
    .zq_hi               (zq_hi),
    .cmp_raw             (cmp_raw),
    .trim_ab             (trim_ab),
    .trim_bc             (trim_bc),
    .trim_ca             (trim_ca),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_we              (reg_we),
    .reg_rdata           (reg_rdata),
    .sync_hold           (sync_hold),
    .sync_waiting        (sync_waiting),
    .tx_words            (32'd0),
    .tx_words_valid      (1'b0),
    .tx_words_ready      (tx_words_ready),
    .rx_words            (rx_words),
    .rx_words_code_error (rx_words_code_error),
    .rx_words_idle       (rx_words_idle),
    .rx_words_valid      (rx_words_valid),
    .rx_words_first      (rx_words_first),
    .rx_words_hunt       (rx_words_hunt),
    .zq_shared_done      (1'b0),
    .zq_shared_fail      (1'b0),
    .zq_shared_p         (3'd0),
    .zq_shared_n         (3'd0),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail)
  );

  // ----------------------------------------------------------------------------
  // Probes
  // ----------------------------------------------------------------------------
  // One vector of the analog controls and the sequencer state, so that the
  // bench reads them in one access a cycle.

  wire [31:0] controls = {dut.state, tx_en, rx_en, pd_half,
                          zq_en, zq_sel, zq_chop, zq_round_up, zq_round_down, zq_p, zq_n,
                          ac_code, b_code};
  wire [14:0] trims    = {trim_ca, trim_bc, trim_ab};

  // Register-path words on both sides, for the handshake cases
  wire        request_sent     = dut.request_valid & dut.request_ready;
  wire [2:0]  request_word     = dut.request;
  wire        request_taken    = dut.rx_request_valid;
  wire [2:0]  request_received = dut.rx_request;
  wire        result_sent      = dut.rx_result_valid;
  wire [6:0]  result_word      = dut.rx_votes;
  wire        result_taken     = dut.result_valid;
  wire [6:0]  result_received  = dut.votes;

  // Source mode of the sequencer and the word-mode flag, for the word cases
  wire [2:0]  sequencer_mode   = dut.mode;
  wire        word_active      = dut.word_active;

endmodule
