// ==============================================================================
// trio_logic.sv   lane logic: sequencer, symbols, calibration and training
// ==============================================================================

`timescale 1ns / 1ps

module trio_logic
  import trio_pkg::*;
#(
  parameter logic [7:0] SETTLE_WAKE = 8'd1,          // word clocks, comparator wake and driver enable
  parameter logic [5:0] SETTLE_CAL  = 6'd3,          // word clocks, zq_cal settles in 13.5 ns at ss, -40 C
  parameter logic [4:0] SETTLE_TRIM = 5'd4,          // word clocks after a comparator trim change
  parameter logic [5:0] TRIM_VOTES  = 6'd16          // comparator samples a trim read
) (
  input  logic        clk156,
  input  logic        clk312,
  input  logic        rx_clk312,
  input  logic        rst_n,

  output logic [23:0] tx_data,
  input  logic [11:0] rx_q,

  output logic [4:0]  ac_code,
  output logic [4:0]  b_code,
  output logic        tx_en,
  output logic        rx_en,
  output logic        pd_half,
  input  logic        late_rise,
  input  logic        late_fall,

  output logic [2:0]  zq_p,
  output logic [2:0]  zq_n,
  output logic        zq_sel,
  output logic        zq_chop,
  output logic        zq_round_up,
  output logic        zq_round_down,
  output logic        zq_en,
  input  logic        zq_hi,

  input  logic [2:0]  cmp_raw,          // {ca, bc, ab}
  output logic [4:0]  trim_ab,
  output logic [4:0]  trim_bc,
  output logic [4:0]  trim_ca,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------

  logic rst156_n;
  logic rst312_n;
  logic rx_rst_n;

  reset_sync reset156 (.clk(clk156),    .rst_n(rst_n), .rst_sync_n(rst156_n));
  reset_sync reset312 (.clk(clk312),    .rst_n(rst_n), .rst_sync_n(rst312_n));
  reset_sync reset_rx (.clk(rx_clk312), .rst_n(rst_n), .rst_sync_n(rx_rst_n));

  // ----------------------------------------------------------------------------
  // Word clock domain
  // ----------------------------------------------------------------------------

  seq_state_t   state;
  source_mode_t mode;
  logic [7:0]   settle_wake;
  logic [5:0]   settle_cal;
  logic         override;
  logic         trim_override;
  wire_state_t  start_state;
  logic         command_start;
  logic         command_train;
  logic         command_idle;
  logic         command_wake;

  logic         cal_start;
  logic         cal_abort;
  logic         cal_done;
  logic         cal_fail;
  logic         zq_load_p;
  logic         zq_load_n;
  logic [2:0]   zq_value;
  logic         zq_hi_seen;

  logic         trim_start;
  logic         trim_abort;
  logic         trim_done;
  logic         trim_fail;
  logic         trim_load;
  logic [14:0]  trim_value;
  logic [2:0]   cmp_seen;

  logic         search_start;
  logic         search_abort;
  logic         search_done;
  logic         skew_fail;
  logic         path_timeout;
  logic         code_load;
  logic [4:0]   ac_value;
  logic [4:0]   b_value;

  logic         hunt;
  logic         check_enable;
  logic [4:0]   timeouts;
  logic [15:0]  train_clocks;
  logic [15:0]  wake_clocks;
  logic [15:0]  status;

  logic         request_valid;
  logic [2:0]   request;
  logic         request_ready;
  logic         result_valid;
  logic [6:0]   votes;

  logic         rx_status_valid;
  logic [16:0]  rx_status;
  logic         rx_locked;
  logic         clean_valid;
  logic         clean_hunt;
  logic [15:0]  error_count;

  logic [23:0]  tx_word;
  logic         tx_word_parity;

  registers #(
    .SETTLE_WAKE (SETTLE_WAKE),
    .SETTLE_CAL  (SETTLE_CAL)
  ) registers (
    .clk           (clk156),
    .rst_n         (rst156_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .zq_load_p     (zq_load_p),
    .zq_load_n     (zq_load_n),
    .zq_value      (zq_value),
    .code_load     (code_load),
    .ac_value      (ac_value),
    .b_value       (b_value),
    .trim_load     (trim_load),
    .trim_value    (trim_value),
    .status        (status),
    .error_count   (error_count),
    .train_clocks  (train_clocks),
    .wake_clocks   (wake_clocks),
    .ac_code       (ac_code),
    .b_code        (b_code),
    .zq_p          (zq_p),
    .zq_n          (zq_n),
    .trim_ab       (trim_ab),
    .trim_bc       (trim_bc),
    .trim_ca       (trim_ca),
    .settle_wake   (settle_wake),
    .settle_cal    (settle_cal),
    .override      (override),
    .trim_override (trim_override),
    .start_state   (start_state),
    .command_start (command_start),
    .command_train (command_train),
    .command_idle  (command_idle),
    .command_wake  (command_wake)
  );

  assign status = {3'd0, timeouts[4:1], path_timeout, 1'b0, trim_fail, rx_locked, skew_fail, cal_fail, state};

  sequencer sequencer (
    .clk           (clk156),
    .rst_n         (rst156_n),
    .command_start (command_start),
    .command_train (command_train),
    .command_idle  (command_idle),
    .command_wake  (command_wake),
    .override      (override),
    .trim_override (trim_override),
    .settle_wake   (settle_wake),
    .cal_start     (cal_start),
    .cal_abort     (cal_abort),
    .cal_done      (cal_done),
    .trim_start    (trim_start),
    .trim_abort    (trim_abort),
    .trim_done     (trim_done),
    .search_start  (search_start),
    .search_abort  (search_abort),
    .search_done   (search_done),
    .clean_valid   (clean_valid),
    .clean_hunt    (clean_hunt),
    .state         (state),
    .mode          (mode),
    .tx_en         (tx_en),
    .rx_en         (rx_en),
    .hunt          (hunt),
    .check_enable  (check_enable),
    .timeouts      (timeouts),
    .train_clocks  (train_clocks),
    .wake_clocks   (wake_clocks)
  );

  // Impedance calibration
  sync2 zq_hi_sync (.clk(clk156), .rst_n(rst156_n), .d(zq_hi), .q(zq_hi_seen));

  zq_calibration calibration (
    .clk        (clk156),
    .rst_n      (rst156_n),
    .start      (cal_start),
    .abort      (cal_abort),
    .settle     (settle_cal),
    .hi         (zq_hi_seen),
    .done       (cal_done),
    .fail       (cal_fail),
    .load_p     (zq_load_p),
    .load_n     (zq_load_n),
    .code       (zq_value),
    .sel        (zq_sel),
    .chop       (zq_chop),
    .round_up   (zq_round_up),
    .round_down (zq_round_down),
    .enable     (zq_en)
  );

  // Comparator offset trim
  sync2 #(.WIDTH(3)) cmp_sync (.clk(clk156), .rst_n(rst156_n), .d(cmp_raw), .q(cmp_seen));

  offset_trim #(
    .SETTLE (SETTLE_TRIM),
    .VOTES  (TRIM_VOTES)
  ) trim (
    .clk   (clk156),
    .rst_n (rst156_n),
    .start (trim_start),
    .abort (trim_abort),
    .high  (cmp_seen),
    .done  (trim_done),
    .fail  (trim_fail),
    .load  (trim_load),
    .value (trim_value)
  );

  // Skew search
  skew_search search (
    .clk           (clk156),
    .rst_n         (rst156_n),
    .start         (search_start),
    .abort         (search_abort),
    .request_valid (request_valid),
    .request       (request),
    .request_ready (request_ready),
    .result_valid  (result_valid),
    .votes         (votes),
    .load          (code_load),
    .ac_value      (ac_value),
    .b_value       (b_value),
    .done          (search_done),
    .skew_fail     (skew_fail),
    .timeout       (path_timeout)
  );

  // Transmit words
  symbol_source source (
    .clk         (clk156),
    .rst_n       (rst156_n),
    .mode        (mode),
    .start_state (start_state),
    .word        (tx_word),
    .word_parity (tx_word_parity)
  );

  // Receive status
  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      rx_locked   <= 1'b0;
      error_count <= '0;
    end else if (rx_status_valid) begin
      {rx_locked, error_count} <= rx_status;
    end
  end

  // ----------------------------------------------------------------------------
  // Transmit 2:1 stage
  // ----------------------------------------------------------------------------

  tx_gearbox gearbox_tx (
    .clk312      (clk312),
    .rst_n       (rst312_n),
    .word        (tx_word),
    .word_parity (tx_word_parity),
    .tx_data     (tx_data)
  );

  // ----------------------------------------------------------------------------
  // Receive domain
  // ----------------------------------------------------------------------------

  logic [23:0] rx_word;
  logic        rx_word_valid;
  logic [1:0]  late_seen;
  logic [1:0]  control_seen;
  logic        rx_request_valid;
  logic [2:0]  rx_request;
  logic        rx_result_valid;
  logic [6:0]  rx_votes;
  logic        checker_hunt_seen;
  logic        checker_clean_event;
  logic        checker_locked;
  logic [15:0] checker_errors;

  sync2 #(.WIDTH(2)) late_sync (
    .clk   (rx_clk312),
    .rst_n (rx_rst_n),
    .d     ({late_fall, late_rise}),
    .q     (late_seen)
  );

  sync2 #(.WIDTH(2)) control_sync (
    .clk   (rx_clk312),
    .rst_n (rx_rst_n),
    .d     ({check_enable, hunt}),
    .q     (control_seen)
  );

  rx_gearbox gearbox_rx (
    .rx_clk312  (rx_clk312),
    .rst_n      (rx_rst_n),
    .rx_q       (rx_q),
    .word       (rx_word),
    .word_valid (rx_word_valid)
  );

  symbol_checker check (
    .clk          (rx_clk312),
    .rst_n        (rx_rst_n),
    .word         (rx_word),
    .word_valid   (rx_word_valid),
    .hunt         (control_seen[0]),
    .check_enable (control_seen[1]),
    .hunt_seen    (checker_hunt_seen),
    .locked       (checker_locked),
    .clean_event  (checker_clean_event),
    .error_count  (checker_errors)
  );

  vote_counter counter (
    .clk           (rx_clk312),
    .rst_n         (rx_rst_n),
    .word_valid    (rx_word_valid),
    .late_rise     (late_seen[0]),
    .late_fall     (late_seen[1]),
    .request_valid (rx_request_valid),
    .request       (rx_request),
    .pd_half       (pd_half),
    .result_valid  (rx_result_valid),
    .votes         (rx_votes)
  );

  // ----------------------------------------------------------------------------
  // Register paths between the domains
  // ----------------------------------------------------------------------------

  reg_path #(.WIDTH(3)) request_path (
    .src_clk   (clk156),
    .src_rst_n (rst156_n),
    .src_valid (request_valid),
    .src_data  (request),
    .src_ready (request_ready),
    .dst_clk   (rx_clk312),
    .dst_rst_n (rx_rst_n),
    .dst_valid (rx_request_valid),
    .dst_data  (rx_request)
  );

  reg_path #(.WIDTH(7)) result_path (
    .src_clk   (rx_clk312),
    .src_rst_n (rx_rst_n),
    .src_valid (rx_result_valid),
    .src_data  (rx_votes),
    .src_ready (),
    .dst_clk   (clk156),
    .dst_rst_n (rst156_n),
    .dst_valid (result_valid),
    .dst_data  (votes)
  );

  // The first clean word after a sync word, with the hunt value it answers
  reg_path #(.WIDTH(1)) clean_path (
    .src_clk   (rx_clk312),
    .src_rst_n (rx_rst_n),
    .src_valid (checker_clean_event),
    .src_data  (checker_hunt_seen),
    .src_ready (),
    .dst_clk   (clk156),
    .dst_rst_n (rst156_n),
    .dst_valid (clean_valid),
    .dst_data  (clean_hunt)
  );

  // Status is sent again as soon as the last word is acknowledged
  reg_path #(.WIDTH(17)) status_path (
    .src_clk   (rx_clk312),
    .src_rst_n (rx_rst_n),
    .src_valid (1'b1),
    .src_data  ({checker_locked, checker_errors}),
    .src_ready (),
    .dst_clk   (clk156),
    .dst_rst_n (rst156_n),
    .dst_valid (rx_status_valid),
    .dst_data  (rx_status)
  );

endmodule
