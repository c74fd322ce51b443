// ==============================================================================
// trio_link.sv   four trios carrying 16-bit words as one link
// ==============================================================================

`timescale 1ns / 1ps

module trio_link
  import trio_pkg::*;
#(
  parameter logic [7:0] SETTLE_WAKE = 8'd1,          // word clocks, comparator wake and driver enable
  parameter logic [5:0] SETTLE_CAL  = 6'd3,          // word clocks, zq_cal settles in 13.5 ns at ss, -40 C
  parameter logic [4:0] SETTLE_TRIM = 5'd4,          // word clocks after a comparator trim change
  parameter logic [5:0] TRIM_VOTES  = 6'd16          // comparator samples a trim read
) (
  input  logic             clk156,
  input  logic             clk312,
  input  logic [3:0]       rx_clk312,
  input  logic             rst_n,

  output logic [3:0][23:0] tx_data,
  input  logic [3:0][11:0] rx_q,

  output logic [3:0][4:0]  ac_code,
  output logic [3:0][4:0]  b_code,
  output logic [3:0]       tx_en,
  output logic [3:0]       rx_en,
  output logic [3:0]       pd_half,
  input  logic [3:0]       late_rise,
  input  logic [3:0]       late_fall,

  output logic [2:0]       zq_p,
  output logic [2:0]       zq_n,
  output logic             zq_sel,
  output logic             zq_chop,
  output logic             zq_round_up,
  output logic             zq_round_down,
  output logic             zq_en,
  input  logic             zq_hi,

  input  logic [3:0][2:0]  cmp_raw,          // {ca, bc, ab} of each trio
  output logic [3:0][4:0]  trim_ab,
  output logic [3:0][4:0]  trim_bc,
  output logic [3:0][4:0]  trim_ca,

  input  logic [6:0]       reg_addr,         // page in 6:4, register in 3:0
  input  logic [15:0]      reg_wdata,
  input  logic             reg_we,
  output logic [15:0]      reg_rdata,

  input  logic [127:0]     user_data,        // word 0 in bits 15:0
  input  logic             user_valid,
  output logic             user_ready,

  output logic [127:0]     out_data,
  output logic [7:0]       out_code_error,
  output logic             out_valid
);

  logic                    rst156_n;

  logic [3:0][3:0]         trio_addr;
  logic [3:0]              trio_we;
  logic [3:0][15:0]        trio_rdata;
  logic [3:0][15:0]        trio_status;
  logic [3:0]              trio_status_fresh;
  logic [3:0][2:0]         trio_state;

  logic                    command_start;
  logic                    command_train;
  logic                    command_wake;
  logic                    prbs_select;
  logic                    fifo_clear;

  logic                    sync_hold;
  logic                    sync_release;
  logic [3:0]              sync_waiting;
  logic                    holding;
  logic                    hold_timeout;
  logic [15:0]             bring_up_clocks;

  logic                    shared_done;
  logic                    shared_fail;
  logic [3:0]              trio_zq_hi;
  logic [3:0]              trio_shared_done;
  logic [3:0]              trio_shared_fail;

  logic [3:0][31:0]        tx_words;
  logic [3:0]              tx_words_valid;
  logic [3:0]              tx_words_ready;

  logic [3:0][31:0]        rx_words;
  logic [3:0][1:0]         rx_words_code_error;
  logic [3:0]              rx_words_idle;
  logic [3:0]              rx_words_valid;
  logic [3:0]              rx_words_first;
  logic [3:0]              rx_words_hunt;

  logic                    align_start;
  logic                    aligned;
  logic [3:0]              deskew_fail;
  logic [3:0]              fifo_error;
  logic [3:0][7:0]         arrival;
  logic                    checker_locked;
  logic [15:0]             word_errors;
  logic [15:0]             code_errors;

  reset_sync reset156 (.clk(clk156), .rst_n(rst_n), .rst_sync_n(rst156_n));

  // ----------------------------------------------------------------------------
  // Registers and link sequencer
  // ----------------------------------------------------------------------------

  link_registers registers (
    .clk               (clk156),
    .rst_n             (rst156_n),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_we            (reg_we),
    .reg_rdata         (reg_rdata),
    .trio_addr         (trio_addr),
    .trio_we           (trio_we),
    .trio_rdata        (trio_rdata),
    .trio_status       (trio_status),
    .trio_status_fresh (trio_status_fresh),
    .command_start     (command_start),
    .command_train     (command_train),
    .command_wake      (command_wake),
    .prbs_select       (prbs_select),
    .fifo_clear        (fifo_clear),
    .deskew_fail       (deskew_fail),
    .fifo_error        (fifo_error),
    .aligned           (aligned),
    .holding           (holding),
    .hold_timeout      (hold_timeout),
    .checker_locked    (checker_locked),
    .sync_waiting      (sync_waiting),
    .word_errors       (word_errors),
    .code_errors       (code_errors),
    .bring_up_clocks   (bring_up_clocks),
    .arrival           (arrival)
  );

  link_sequencer sequencer (
    .clk              (clk156),
    .rst_n            (rst156_n),
    .command_start    (command_start),
    .command_train    (command_train),
    .command_wake     (command_wake),
    .sync_waiting     (sync_waiting),
    .trio_state       (trio_state),
    .trio_state_fresh (trio_status_fresh),
    .sync_hold        (sync_hold),
    .sync_release     (sync_release),
    .holding          (holding),
    .hold_timeout     (hold_timeout),
    .bring_up_clocks  (bring_up_clocks)
  );

  // ----------------------------------------------------------------------------
  // Trios
  // ----------------------------------------------------------------------------
  // Trio 0 is calibrated against zq_cal, and trios 1 to 3 load its codes and
  // leave calibration in the clock of its done.

  assign trio_zq_hi       = {3'b000, zq_hi};
  assign trio_shared_done = {{3{shared_done}}, 1'b0};
  assign trio_shared_fail = {{3{shared_fail}}, 1'b0};

  for (genvar t = 0; t < 4; t++) begin : trio
    localparam int OWN = (t == 0) ? 1 : 0;

    logic [2:0] own_zq_p;
    logic [2:0] own_zq_n;
    logic       own_zq_sel;
    logic       own_zq_chop;
    logic       own_zq_round_up;
    logic       own_zq_round_down;
    logic       own_zq_en;
    logic       own_cal_done;
    logic       own_cal_fail;

    trio_logic #(
      .SETTLE_WAKE    (SETTLE_WAKE),
      .SETTLE_CAL     (SETTLE_CAL),
      .SETTLE_TRIM    (SETTLE_TRIM),
      .TRIM_VOTES     (TRIM_VOTES),
      .EXTERNAL_WORDS (1),
      .ZQ_OWN         (OWN)
    ) logic_trio (
      .clk156              (clk156),
      .clk312              (clk312),
      .rx_clk312           (rx_clk312[t]),
      .rst_n               (rst_n),
      .tx_data             (tx_data[t]),
      .rx_q                (rx_q[t]),
      .ac_code             (ac_code[t]),
      .b_code              (b_code[t]),
      .tx_en               (tx_en[t]),
      .rx_en               (rx_en[t]),
      .pd_half             (pd_half[t]),
      .late_rise           (late_rise[t]),
      .late_fall           (late_fall[t]),
      .zq_p                (own_zq_p),
      .zq_n                (own_zq_n),
      .zq_sel              (own_zq_sel),
      .zq_chop             (own_zq_chop),
      .zq_round_up         (own_zq_round_up),
      .zq_round_down       (own_zq_round_down),
      .zq_en               (own_zq_en),
      .zq_hi               (trio_zq_hi[t]),
      .cmp_raw             (cmp_raw[t]),
      .trim_ab             (trim_ab[t]),
      .trim_bc             (trim_bc[t]),
      .trim_ca             (trim_ca[t]),
      .reg_addr            (trio_addr[t]),
      .reg_wdata           (reg_wdata),
      .reg_we              (trio_we[t]),
      .reg_rdata           (trio_rdata[t]),
      .sync_hold           (sync_hold),
      .sync_waiting        (sync_waiting[t]),
      .tx_words            (tx_words[t]),
      .tx_words_valid      (tx_words_valid[t]),
      .tx_words_ready      (tx_words_ready[t]),
      .rx_words            (rx_words[t]),
      .rx_words_code_error (rx_words_code_error[t]),
      .rx_words_idle       (rx_words_idle[t]),
      .rx_words_valid      (rx_words_valid[t]),
      .rx_words_first      (rx_words_first[t]),
      .rx_words_hunt       (rx_words_hunt[t]),
      .zq_shared_done      (trio_shared_done[t]),
      .zq_shared_fail      (trio_shared_fail[t]),
      .zq_shared_p         (zq_p),
      .zq_shared_n         (zq_n),
      .cal_done            (own_cal_done),
      .cal_fail            (own_cal_fail)
    );

    assign trio_state[t] = trio_status[t][2:0];

    // The drivers of every trio take trio 0's codes
    if (t == 0) begin : calibration_port
      assign zq_p          = own_zq_p;
      assign zq_n          = own_zq_n;
      assign zq_sel        = own_zq_sel;
      assign zq_chop       = own_zq_chop;
      assign zq_round_up   = own_zq_round_up;
      assign zq_round_down = own_zq_round_down;
      assign zq_en         = own_zq_en;
      assign shared_done   = own_cal_done;
      assign shared_fail   = own_cal_fail;
    end
  end

  // ----------------------------------------------------------------------------
  // Words
  // ----------------------------------------------------------------------------

  link_source source (
    .clk         (clk156),
    .rst_n       (rst156_n),
    .prbs_select (prbs_select),
    .restart     (sync_release),
    .user_data   (user_data),
    .user_valid  (user_valid),
    .user_ready  (user_ready),
    .tx_ready    (tx_words_ready),
    .tx_words    (tx_words),
    .tx_valid    (tx_words_valid)
  );

  link_deskew deskew (
    .clk156              (clk156),
    .rx_clk312           (rx_clk312),
    .rst_n               (rst_n),
    .rx_words            (rx_words),
    .rx_words_code_error (rx_words_code_error),
    .rx_words_idle       (rx_words_idle),
    .rx_words_valid      (rx_words_valid),
    .rx_words_first      (rx_words_first),
    .rx_words_hunt       (rx_words_hunt),
    .arm                 (sync_release),
    .clear               (fifo_clear),
    .out_data            (out_data),
    .out_code_error      (out_code_error),
    .out_valid           (out_valid),
    .align_start         (align_start),
    .aligned             (aligned),
    .deskew_fail         (deskew_fail),
    .fifo_error          (fifo_error),
    .arrival             (arrival)
  );

  link_checker beat_checker (
    .clk         (clk156),
    .rst_n       (rst156_n),
    .clear       (align_start),
    .enable      (aligned),
    .prbs_select (prbs_select),
    .valid       (out_valid),
    .beat        (out_data),
    .code_error  (out_code_error),
    .locked      (checker_locked),
    .word_errors (word_errors),
    .code_errors (code_errors)
  );

endmodule
