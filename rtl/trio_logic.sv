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
  parameter logic [5:0] TRIM_VOTES  = 6'd16,         // comparator samples a trim read
  parameter int         EXTERNAL_WORDS = 0,          // 1: word mode sends tx_words
  parameter int         ZQ_OWN         = 1           // 0: calibration results from zq_shared_*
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
  output logic [15:0] reg_rdata,

  input  logic        sync_hold,
  output logic        sync_waiting,

  input  logic [31:0] tx_words,         // first word in time in bits 15:0
  input  logic        tx_words_valid,
  output logic        tx_words_ready,

  output logic [31:0] rx_words,         // first word in time in bits 15:0
  output logic [1:0]  rx_words_code_error,
  output logic        rx_words_idle,
  output logic        rx_words_valid,
  output logic        rx_words_first,
  output logic        rx_words_hunt,

  input  logic        zq_shared_done,
  input  logic        zq_shared_fail,
  input  logic [2:0]  zq_shared_p,
  input  logic [2:0]  zq_shared_n,
  output logic        cal_done,
  output logic        cal_fail
);

  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------

  logic rst156_n;
  logic rst312_n;
  logic rx_rst_n;
  logic rx_words_rst_n;

  reset_sync reset156 (.clk(clk156),    .rst_n(rst_n), .rst_sync_n(rst156_n));
  reset_sync reset312 (.clk(clk312),    .rst_n(rst_n), .rst_sync_n(rst312_n));
  reset_sync reset_rx (.clk(rx_clk312), .rst_n(rst_n), .rst_sync_n(rx_rst_n));

  // Word receiver release, which synthesis merges with reset_rx into one tree
  reset_sync reset_rx_words (.clk(rx_clk312), .rst_n(rst_n), .rst_sync_n(rx_words_rst_n));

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
  logic         zq_load_p;
  logic         zq_load_n;
  logic [2:0]   zq_value_p;
  logic [2:0]   zq_value_n;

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

  logic         word_mode;
  logic         word_active;
  logic         word_start;
  logic         word_run;
  logic [23:0]  word_slots;
  source_mode_t source_mode;
  logic         word_status_valid;
  logic [32:0]  word_status;
  logic         word_locked;
  logic [15:0]  word_errors;
  logic [15:0]  code_errors;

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
    .zq_value_p    (zq_value_p),
    .zq_value_n    (zq_value_n),
    .code_load     (code_load),
    .ac_value      (ac_value),
    .b_value       (b_value),
    .trim_load     (trim_load),
    .trim_value    (trim_value),
    .status        (status),
    .error_count   (error_count),
    .train_clocks  (train_clocks),
    .wake_clocks   (wake_clocks),
    .word_errors   (word_errors),
    .code_errors   (code_errors),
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
    .word_mode     (word_mode),
    .command_start (command_start),
    .command_train (command_train),
    .command_idle  (command_idle),
    .command_wake  (command_wake)
  );

  assign status = {3'd0, timeouts[4:1], path_timeout, 1'b0, trim_fail, word_active ? word_locked : rx_locked,
                   skew_fail, cal_fail, state};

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
    .sync_hold     (sync_hold),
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
    .sync_waiting  (sync_waiting),
    .timeouts      (timeouts),
    .train_clocks  (train_clocks),
    .wake_clocks   (wake_clocks)
  );

  // Impedance calibration
  if (ZQ_OWN != 0) begin : own_calibration
    logic zq_hi_seen;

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
      .code       (zq_value_p),
      .sel        (zq_sel),
      .chop       (zq_chop),
      .round_up   (zq_round_up),
      .round_down (zq_round_down),
      .enable     (zq_en)
    );

    assign zq_value_n = zq_value_p;
  end else begin : shared_calibration
    // Both codes load with the shared done, and the flag is held from it to
    // the next start, as the calibration holds its own
    always_ff @(posedge clk156 or negedge rst156_n) begin
      if (!rst156_n)           cal_fail <= 1'b0;
      else if (cal_start)      cal_fail <= 1'b0;
      else if (zq_shared_done) cal_fail <= zq_shared_fail;
    end

    assign cal_done      = zq_shared_done;
    assign zq_load_p     = zq_shared_done;
    assign zq_load_n     = zq_shared_done;
    assign zq_value_p    = zq_shared_p;
    assign zq_value_n    = zq_shared_n;
    assign zq_sel        = 1'b0;
    assign zq_chop       = 1'b0;
    assign zq_round_up   = 1'b0;
    assign zq_round_down = 1'b0;
    assign zq_en         = 1'b0;
  end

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

  // Word mode
  // The mode bit is taken with each sync word, so the stream changes between
  // PRBS symbols and word groups only where a new stream starts. The gearbox
  // starts in the sync word's clock and its slots follow the sync word.
  assign word_start = (mode == SRC_SYNC) && word_mode;
  assign word_run   = word_start || (word_active && mode == SRC_PRBS);

  always_comb begin
    if (mode == SRC_PRBS && word_active) source_mode = SRC_WORD;
    else                                 source_mode = mode;
  end

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n)             word_active <= 1'b0;
    else if (mode == SRC_SYNC) word_active <= word_mode;
  end

  word_source #(.EXTERNAL_WORDS(EXTERNAL_WORDS)) words (
    .clk         (clk156),
    .rst_n       (rst156_n),
    .start       (word_start),
    .run         (word_run),
    .words       (tx_words),
    .words_valid (tx_words_valid),
    .words_ready (tx_words_ready),
    .slots       (word_slots)
  );

  // Transmit words
  symbol_source source (
    .clk         (clk156),
    .rst_n       (rst156_n),
    .mode        (source_mode),
    .start_state (start_state),
    .stream      (word_slots),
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

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      word_locked <= 1'b0;
      word_errors <= '0;
      code_errors <= '0;
    end else if (word_status_valid) begin
      {word_locked, word_errors, code_errors} <= word_status;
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
  logic [2:0]  control_seen;
  logic        rx_request_valid;
  logic [2:0]  rx_request;
  logic        rx_result_valid;
  logic [6:0]  rx_votes;
  logic        checker_hunt_seen;
  logic        checker_clean_event;
  logic        checker_locked;
  logic [15:0] checker_errors;
  logic        prbs_enable;
  logic        word_enable;
  logic        word_clean_event;
  logic        rx_word_locked;
  logic [15:0] rx_word_errors;
  logic [15:0] rx_code_errors;

  sync2 #(.WIDTH(2)) late_sync (
    .clk   (rx_clk312),
    .rst_n (rx_rst_n),
    .d     ({late_fall, late_rise}),
    .q     (late_seen)
  );

  // The mode of the stream changes with the sync word's first slot, and its
  // two receive cycles through the synchroniser are shorter than the sync
  // word's way through the serializer, the channel, the deserializer and the
  // receive stages to the framer, so both checkers meet the new mode first.
  sync2 #(.WIDTH(3)) control_sync (
    .clk   (rx_clk312),
    .rst_n (rx_rst_n),
    .d     ({word_active, check_enable, hunt}),
    .q     (control_seen)
  );

  assign prbs_enable = control_seen[1] && !control_seen[2];
  assign word_enable = control_seen[1] && control_seen[2];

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
    .check_enable (prbs_enable),
    .hunt_seen    (checker_hunt_seen),
    .locked       (checker_locked),
    .clean_event  (checker_clean_event),
    .error_count  (checker_errors)
  );

  word_receiver #(.EXTERNAL_WORDS(EXTERNAL_WORDS)) word_receive (
    .rx_clk312        (rx_clk312),
    .rst_n            (rx_words_rst_n),
    .word             (rx_word),
    .word_valid       (rx_word_valid),
    .hunt             (control_seen[0]),
    .enable           (word_enable),
    .words            (rx_words),
    .words_code_error (rx_words_code_error),
    .words_idle       (rx_words_idle),
    .words_valid      (rx_words_valid),
    .words_first      (rx_words_first),
    .words_hunt       (rx_words_hunt),
    .locked           (rx_word_locked),
    .clean_event      (word_clean_event),
    .word_errors      (rx_word_errors),
    .code_errors      (rx_code_errors)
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
    .src_valid (control_seen[2] ? word_clean_event : checker_clean_event),
    .src_data  (control_seen[2] ? rx_words_hunt : checker_hunt_seen),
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

  // Word-mode lock and counts, sent the same way
  reg_path #(.WIDTH(33)) word_status_path (
    .src_clk   (rx_clk312),
    .src_rst_n (rx_rst_n),
    .src_valid (1'b1),
    .src_data  ({rx_word_locked, rx_word_errors, rx_code_errors}),
    .src_ready (),
    .dst_clk   (clk156),
    .dst_rst_n (rst156_n),
    .dst_valid (word_status_valid),
    .dst_data  (word_status)
  );

endmodule
