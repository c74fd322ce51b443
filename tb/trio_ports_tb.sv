// ==============================================================================
// trio_ports_tb.sv   link trio: port words, shared calibration, sync hold
// ==============================================================================

`timescale 1ps / 1ps

module trio_ports_tb;
  import trio_pkg::*;

  localparam int   HOLD_CLOCKS = 80;
  localparam int   DATA_CLOCKS = 300;
  localparam int   WAKE_HOLD   = 40;
  localparam int   LIMIT       = 2000;
  localparam [2:0] SHARED_P    = 3'd5;
  localparam [2:0] SHARED_N    = 3'd2;

  localparam logic [15:0] WORD_MODE     = 16'h0800;
  localparam logic [15:0] OVERRIDES     = 16'h0030;      // code and trim overrides
  localparam logic [15:0] COMMAND_START = 16'h0001;
  localparam logic [15:0] COMMAND_IDLE  = 16'h0004;
  localparam logic [15:0] COMMAND_WAKE  = 16'h0008;

  logic clk156    = 1'b0;
  logic clk312    = 1'b0;
  logic rx_clk312 = 1'b0;
  logic rst_n     = 1'b0;
  int   clock     = 0;

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------
  // The receive clock is clk312 700 ps late, so the loop back below is a
  // fixed latency.

  initial begin
    forever begin
      #1600;
      clk312 = 1'b1;
      clk156 = ~clk156;
      #1600;
      clk312 = 1'b0;
    end
  end

  always @(clk312) rx_clk312 <= #700 clk312;

  always @(posedge clk156) clock <= clock + 1;

  // ----------------------------------------------------------------------------
  // Ideal wires and comparators
  // ----------------------------------------------------------------------------

  logic [23:0] tx_data;
  logic [11:0] rx_q = '0;

  function automatic logic [11:0] comparators(input logic [23:0] data);
    int level [3];
    for (int slot = 0; slot < 4; slot++) begin
      for (int w = 0; w < 3; w++) level[w] = data[(w * 2) * 4 + slot] + data[(w * 2 + 1) * 4 + slot];
      comparators[slot]     = level[0] > level[1];
      comparators[4 + slot] = level[1] > level[2];
      comparators[8 + slot] = level[2] > level[0];
    end
  endfunction

  always @(posedge rx_clk312) rx_q <= comparators(tx_data);

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic        sync_hold = 1'b1;
  logic        sync_waiting;
  logic [31:0] tx_words;
  logic        tx_words_valid;
  logic        tx_words_ready;
  logic [31:0] rx_words;
  logic [1:0]  rx_words_code_error;
  logic        rx_words_idle;
  logic        rx_words_valid;
  logic        rx_words_first;
  logic        rx_words_hunt;
  logic        zq_shared_done = 1'b0;
  logic        zq_shared_fail = 1'b0;
  logic        cal_done;
  logic        cal_fail;
  logic [2:0]  zq_p;
  logic [2:0]  zq_n;
  logic        zq_sel;
  logic        zq_chop;
  logic        zq_round_up;
  logic        zq_round_down;
  logic        zq_en;
  logic        tx_en;
  logic        rx_en;

  trio_logic #(.EXTERNAL_WORDS(1), .ZQ_OWN(0)) dut (
    .clk156              (clk156),
    .clk312              (clk312),
    .rx_clk312           (rx_clk312),
    .rst_n               (rst_n),
    .tx_data             (tx_data),
    .rx_q                (rx_q),
    .ac_code             (),
    .b_code              (),
    .tx_en               (tx_en),
    .rx_en               (rx_en),
    .pd_half             (),
    .late_rise           (1'b0),
    .late_fall           (1'b0),
    .zq_p                (zq_p),
    .zq_n                (zq_n),
    .zq_sel              (zq_sel),
    .zq_chop             (zq_chop),
    .zq_round_up         (zq_round_up),
    .zq_round_down       (zq_round_down),
    .zq_en               (zq_en),
    .zq_hi               (1'b1),
    .cmp_raw             (3'b000),
    .trim_ab             (),
    .trim_bc             (),
    .trim_ca             (),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_we              (reg_we),
    .reg_rdata           (reg_rdata),
    .sync_hold           (sync_hold),
    .sync_waiting        (sync_waiting),
    .tx_words            (tx_words),
    .tx_words_valid      (tx_words_valid),
    .tx_words_ready      (tx_words_ready),
    .rx_words            (rx_words),
    .rx_words_code_error (rx_words_code_error),
    .rx_words_idle       (rx_words_idle),
    .rx_words_valid      (rx_words_valid),
    .rx_words_first      (rx_words_first),
    .rx_words_hunt       (rx_words_hunt),
    .zq_shared_done      (zq_shared_done),
    .zq_shared_fail      (zq_shared_fail),
    .zq_shared_p         (SHARED_P),
    .zq_shared_n         (SHARED_N),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail)
  );

  // ----------------------------------------------------------------------------
  // Port words, the PRBS15 stream in order, held back in a fixed pattern
  // ----------------------------------------------------------------------------

  function automatic logic [15:0] next_word(input logic [15:0] word);
    logic [14:0] shifted;
    shifted = word[14:0];
    for (int i = 15; i >= 0; i--) begin
      shifted      = {shifted[13:0], shifted[14] ^ shifted[13]};
      next_word[i] = shifted[0];
    end
  endfunction

  logic [15:0] offered_first;
  logic [15:0] offered_second;

  assign tx_words       = {offered_second, offered_first};
  assign tx_words_valid = (clock % 6 != 4) && !(clock % 100 >= 50 && clock % 100 < 57);

  always @(posedge clk156 or negedge rst_n) begin
    if (!rst_n) begin
      offered_first  <= next_word(16'h7FFF);
      offered_second <= next_word(next_word(16'h7FFF));
    end else if (tx_words_ready && tx_words_valid) begin
      offered_first  <= next_word(offered_second);
      offered_second <= next_word(next_word(offered_second));
    end
  end

  // ----------------------------------------------------------------------------
  // Printing
  // ----------------------------------------------------------------------------
  // Everything on clk156 is read as the edge takes it.

  logic [2:0] last_state   = '1;
  logic [2:0] last_mode    = '1;
  logic       last_waiting = 1'b0;
  logic       last_hold    = 1'b1;
  int         zq_moves     = 0;

  always @(posedge clk156) begin
    if (rst_n) begin
      if (dut.state != last_state || dut.mode != last_mode || sync_waiting != last_waiting
          || sync_hold != last_hold) begin
        $display("control %0d %0d %0d %0d %0d", clock, dut.state, dut.mode, sync_waiting, sync_hold);
      end
      last_state   <= dut.state;
      last_mode    <= dut.mode;
      last_waiting <= sync_waiting;
      last_hold    <= sync_hold;
      if (zq_shared_done || cal_done) $display("done %0d %0d %0d", clock, zq_shared_done, cal_done);
      if (zq_sel || zq_chop || zq_round_up || zq_round_down || zq_en) zq_moves <= zq_moves + 1;
      if (tx_words_ready) begin
        $display("taken %0d %0d %0d %0d", clock, tx_words_valid, tx_words[15:0], tx_words[31:16]);
      end
      if (dut.word_start != (tx_words_ready && dut.mode == SRC_SYNC)) $display("stray_start %0d", clock);
    end
  end

  always @(posedge rx_clk312) begin
    if (rx_words_valid) begin
      $display("pair %0d %0d %0d %0d %0d %0d", rx_words_first, rx_words_idle, rx_words_code_error,
               rx_words[15:0], rx_words[31:16], rx_words_hunt);
    end
  end

  // ----------------------------------------------------------------------------
  // Register port
  // ----------------------------------------------------------------------------

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk156);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk156);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk156);
    reg_addr = address;
    @(negedge clk156);
    @(negedge clk156);
    value = reg_rdata;
  endtask

  // status, zq_p, zq_n, word errors, code errors
  localparam logic [19:0] ADDRESSES = {4'hC, 4'hB, 4'h5, 4'h4, 4'h1};

  // The reads take clocks, so the line is printed whole at the end
  task automatic report(input string name);
    logic [15:0] value;
    string       line;
    line = {"registers ", name};
    for (int n = 0; n < 5; n++) begin
      read_register(ADDRESSES[4 * n +: 4], value);
      line = {line, $sformatf(" %0d", value)};
    end
    $display("%s", line);
  endtask

  task automatic wait_for(input logic [2:0] wanted);
    for (int n = 0; n < LIMIT && dut.state != wanted; n++) @(negedge clk156);
  endtask

  task automatic hold_then_release(input int clocks);
    for (int n = 0; n < LIMIT && !sync_waiting; n++) @(negedge clk156);
    repeat (clocks) @(negedge clk156);
    sync_hold = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // The shared calibration reports late and with its flag set. Both
  // overrides skip the trim and training, so the trio goes from calibration
  // to its sync point.

  initial begin
    repeat (4) @(negedge clk156);
    rst_n = 1'b1;
    repeat (4) @(negedge clk156);
    write_register(4'h0, WORD_MODE | OVERRIDES | COMMAND_START);
    wait_for(SEQ_CAL);
    repeat (20) @(negedge clk156);
    zq_shared_done = 1'b1;
    zq_shared_fail = 1'b1;
    @(negedge clk156);
    zq_shared_done = 1'b0;
    zq_shared_fail = 1'b0;
    hold_then_release(HOLD_CLOCKS);
    wait_for(SEQ_DATA);
    repeat (DATA_CLOCKS) @(negedge clk156);
    report("data");

    write_register(4'h0, WORD_MODE | OVERRIDES | COMMAND_IDLE);
    wait_for(SEQ_IDLE);
    repeat (32) @(negedge clk156);
    sync_hold = 1'b1;
    write_register(4'h0, WORD_MODE | OVERRIDES | COMMAND_WAKE);
    hold_then_release(WAKE_HOLD);
    wait_for(SEQ_DATA);
    repeat (DATA_CLOCKS) @(negedge clk156);
    report("wake");
    $display("zq_moves %0d", zq_moves);
    $finish;
  end

endmodule
