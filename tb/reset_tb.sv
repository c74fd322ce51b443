// ==============================================================================
// reset_tb.sv   unknown outputs after reset, every clock domain
// ==============================================================================

`timescale 1ps / 1ps

module reset_tb;

  localparam int OUTPUTS      = 27;
  localparam int TRIOS        = 2;
  localparam int LINK_OUTPUTS = 21;
  localparam int CLOCKS       = 3000;  // word clocks after the reset is released

  logic clk156    = 1'b0;
  logic clk312    = 1'b0;
  logic rx_clk312 = 1'b0;
  logic rst_n;

  logic [23:0] tx_data             [TRIOS];
  logic [4:0]  ac_code             [TRIOS];
  logic [4:0]  b_code              [TRIOS];
  logic        tx_en               [TRIOS];
  logic        rx_en               [TRIOS];
  logic        pd_half             [TRIOS];
  logic [2:0]  zq_p                [TRIOS];
  logic [2:0]  zq_n                [TRIOS];
  logic        zq_sel              [TRIOS];
  logic        zq_chop             [TRIOS];
  logic        zq_round_up         [TRIOS];
  logic        zq_round_down       [TRIOS];
  logic        zq_en               [TRIOS];
  logic [4:0]  trim_ab             [TRIOS];
  logic [4:0]  trim_bc             [TRIOS];
  logic [4:0]  trim_ca             [TRIOS];
  logic [15:0] reg_rdata           [TRIOS];
  logic        sync_waiting        [TRIOS];
  logic        tx_words_ready      [TRIOS];
  logic [31:0] rx_words            [TRIOS];
  logic [1:0]  rx_words_code_error [TRIOS];
  logic        rx_words_idle       [TRIOS];
  logic        rx_words_valid      [TRIOS];
  logic        rx_words_first      [TRIOS];
  logic        rx_words_hunt       [TRIOS];
  logic        cal_done            [TRIOS];
  logic        cal_fail            [TRIOS];

  logic [3:0]  reg_addr  = 4'h0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we    = 1'b0;
  logic        sync_hold = 1'b1;

  logic [OUTPUTS-1:0] unknown [TRIOS];
  int                 checks  = 0;

  logic [3:0][23:0]   link_tx_data;
  logic [3:0][4:0]    link_ac_code;
  logic [3:0][4:0]    link_b_code;
  logic [3:0]         link_tx_en;
  logic [3:0]         link_rx_en;
  logic [3:0]         link_pd_half;
  logic [2:0]         link_zq_p;
  logic [2:0]         link_zq_n;
  logic               link_zq_sel;
  logic               link_zq_chop;
  logic               link_zq_round_up;
  logic               link_zq_round_down;
  logic               link_zq_en;
  logic [3:0][4:0]    link_trim_ab;
  logic [3:0][4:0]    link_trim_bc;
  logic [3:0][4:0]    link_trim_ca;
  logic [15:0]        link_reg_rdata;
  logic               link_user_ready;
  logic [127:0]       link_out_data;
  logic [7:0]         link_out_code_error;
  logic               link_out_valid;

  logic [6:0]         link_reg_addr  = 7'h4F;
  logic [15:0]        link_reg_wdata = 16'h0000;
  logic               link_reg_we    = 1'b0;

  logic [LINK_OUTPUTS-1:0] link_unknown;

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------
  // The receive clock runs free at 3.1 ns, asynchronous to the transmit pair.

  initial begin
    forever begin
      #1600;
      clk312 = 1'b1;
      clk156 = ~clk156;
      #1600;
      clk312 = 1'b0;
    end
  end

  initial begin
    #700;
    forever #1550 rx_clk312 = ~rx_clk312;
  end

  // ----------------------------------------------------------------------------
  // Logic, every input held at a known value
  // ----------------------------------------------------------------------------
  // The first trio is a single trio. The second is wired as trios 1 to 3 of a
  // link: words from the port, the first trio's calibration, and sync_hold
  // from the bench.

  trio_logic single (
    .clk156              (clk156),
    .clk312              (clk312),
    .rx_clk312           (rx_clk312),
    .rst_n               (rst_n),
    .tx_data             (tx_data[0]),
    .rx_q                (12'h000),
    .ac_code             (ac_code[0]),
    .b_code              (b_code[0]),
    .tx_en               (tx_en[0]),
    .rx_en               (rx_en[0]),
    .pd_half             (pd_half[0]),
    .late_rise           (1'b0),
    .late_fall           (1'b0),
    .zq_p                (zq_p[0]),
    .zq_n                (zq_n[0]),
    .zq_sel              (zq_sel[0]),
    .zq_chop             (zq_chop[0]),
    .zq_round_up         (zq_round_up[0]),
    .zq_round_down       (zq_round_down[0]),
    .zq_en               (zq_en[0]),
    .zq_hi               (1'b0),
    .cmp_raw             (3'b000),
    .trim_ab             (trim_ab[0]),
    .trim_bc             (trim_bc[0]),
    .trim_ca             (trim_ca[0]),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_we              (reg_we),
    .reg_rdata           (reg_rdata[0]),
    .sync_hold           (1'b0),
    .sync_waiting        (sync_waiting[0]),
    .tx_words            (32'h0000_0000),
    .tx_words_valid      (1'b0),
    .tx_words_ready      (tx_words_ready[0]),
    .rx_words            (rx_words[0]),
    .rx_words_code_error (rx_words_code_error[0]),
    .rx_words_idle       (rx_words_idle[0]),
    .rx_words_valid      (rx_words_valid[0]),
    .rx_words_first      (rx_words_first[0]),
    .rx_words_hunt       (rx_words_hunt[0]),
    .zq_shared_done      (1'b0),
    .zq_shared_fail      (1'b0),
    .zq_shared_p         (3'd0),
    .zq_shared_n         (3'd0),
    .cal_done            (cal_done[0]),
    .cal_fail            (cal_fail[0])
  );

  trio_logic #(.EXTERNAL_WORDS(1), .ZQ_OWN(0)) shared (
    .clk156              (clk156),
    .clk312              (clk312),
    .rx_clk312           (rx_clk312),
    .rst_n               (rst_n),
    .tx_data             (tx_data[1]),
    .rx_q                (12'h000),
    .ac_code             (ac_code[1]),
    .b_code              (b_code[1]),
    .tx_en               (tx_en[1]),
    .rx_en               (rx_en[1]),
    .pd_half             (pd_half[1]),
    .late_rise           (1'b0),
    .late_fall           (1'b0),
    .zq_p                (zq_p[1]),
    .zq_n                (zq_n[1]),
    .zq_sel              (zq_sel[1]),
    .zq_chop             (zq_chop[1]),
    .zq_round_up         (zq_round_up[1]),
    .zq_round_down       (zq_round_down[1]),
    .zq_en               (zq_en[1]),
    .zq_hi               (1'b0),
    .cmp_raw             (3'b000),
    .trim_ab             (trim_ab[1]),
    .trim_bc             (trim_bc[1]),
    .trim_ca             (trim_ca[1]),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_we              (reg_we),
    .reg_rdata           (reg_rdata[1]),
    .sync_hold           (sync_hold),
    .sync_waiting        (sync_waiting[1]),
    .tx_words            (32'h1234_5678),
    .tx_words_valid      (1'b1),
    .tx_words_ready      (tx_words_ready[1]),
    .rx_words            (rx_words[1]),
    .rx_words_code_error (rx_words_code_error[1]),
    .rx_words_idle       (rx_words_idle[1]),
    .rx_words_valid      (rx_words_valid[1]),
    .rx_words_first      (rx_words_first[1]),
    .rx_words_hunt       (rx_words_hunt[1]),
    .zq_shared_done      (cal_done[0]),
    .zq_shared_fail      (cal_fail[0]),
    .zq_shared_p         (zq_p[0]),
    .zq_shared_n         (zq_n[0]),
    .cal_done            (cal_done[1]),
    .cal_fail            (cal_fail[1])
  );

  // Four trios as one link, all on the free receive clock
  trio_link link (
    .clk156         (clk156),
    .clk312         (clk312),
    .rx_clk312      ({4{rx_clk312}}),
    .rst_n          (rst_n),
    .tx_data        (link_tx_data),
    .rx_q           ({4{12'h000}}),
    .ac_code        (link_ac_code),
    .b_code         (link_b_code),
    .tx_en          (link_tx_en),
    .rx_en          (link_rx_en),
    .pd_half        (link_pd_half),
    .late_rise      (4'h0),
    .late_fall      (4'h0),
    .zq_p           (link_zq_p),
    .zq_n           (link_zq_n),
    .zq_sel         (link_zq_sel),
    .zq_chop        (link_zq_chop),
    .zq_round_up    (link_zq_round_up),
    .zq_round_down  (link_zq_round_down),
    .zq_en          (link_zq_en),
    .zq_hi          (1'b0),
    .cmp_raw        ({4{3'b000}}),
    .trim_ab        (link_trim_ab),
    .trim_bc        (link_trim_bc),
    .trim_ca        (link_trim_ca),
    .reg_addr       (link_reg_addr),
    .reg_wdata      (link_reg_wdata),
    .reg_we         (link_reg_we),
    .reg_rdata      (link_reg_rdata),
    .user_data      (128'd0),
    .user_valid     (1'b0),
    .user_ready     (link_user_ready),
    .out_data       (link_out_data),
    .out_code_error (link_out_code_error),
    .out_valid      (link_out_valid)
  );

  // ----------------------------------------------------------------------------
  // Checks on both edges of every clock
  // ----------------------------------------------------------------------------

  logic checking = 1'b0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    for (int n = 0; n < TRIOS; n++) begin
      now = {$isunknown(tx_data[n]), $isunknown(ac_code[n]), $isunknown(b_code[n]), $isunknown(tx_en[n]),
             $isunknown(rx_en[n]), $isunknown(pd_half[n]), $isunknown(zq_p[n]), $isunknown(zq_n[n]),
             $isunknown(zq_sel[n]), $isunknown(zq_chop[n]), $isunknown(zq_round_up[n]),
             $isunknown(zq_round_down[n]), $isunknown(zq_en[n]), $isunknown(trim_ab[n]),
             $isunknown(trim_bc[n]), $isunknown(trim_ca[n]), $isunknown(reg_rdata[n]),
             $isunknown(sync_waiting[n]), $isunknown(tx_words_ready[n]), $isunknown(rx_words[n]),
             $isunknown(rx_words_code_error[n]), $isunknown(rx_words_idle[n]), $isunknown(rx_words_valid[n]),
             $isunknown(rx_words_first[n]), $isunknown(rx_words_hunt[n]), $isunknown(cal_done[n]),
             $isunknown(cal_fail[n])};
      unknown[n] = unknown[n] | now;
    end
    link_unknown = link_unknown | {$isunknown(link_tx_data), $isunknown(link_ac_code), $isunknown(link_b_code),
                                   $isunknown(link_tx_en), $isunknown(link_rx_en), $isunknown(link_pd_half),
                                   $isunknown(link_zq_p), $isunknown(link_zq_n), $isunknown(link_zq_sel),
                                   $isunknown(link_zq_chop), $isunknown(link_zq_round_up),
                                   $isunknown(link_zq_round_down), $isunknown(link_zq_en),
                                   $isunknown(link_trim_ab), $isunknown(link_trim_bc), $isunknown(link_trim_ca),
                                   $isunknown(link_reg_rdata), $isunknown(link_user_ready),
                                   $isunknown(link_out_data), $isunknown(link_out_code_error),
                                   $isunknown(link_out_valid)};
    checks = checks + 1;
  endtask

  always @(clk156 or clk312 or rx_clk312) if (checking) #100 check_outputs();

  // The hold is released 16 word clocks after the shared trio reaches its
  // sync point
  int waited = 0;

  always @(posedge clk156) begin
    if (sync_waiting[1]) waited <= waited + 1;
    if (waited == 16) sync_hold <= 1'b0;
  end

  // The shared trio loads the first one's codes and flag with its done
  int dones      = 0;
  int mismatches = 0;

  always @(posedge clk156) begin
    if (cal_done[0]) dones <= dones + 1;
    if (dones != 0 && {zq_p[1], zq_n[1], cal_fail[1]} !== {zq_p[0], zq_n[0], cal_fail[0]}) mismatches <= mismatches + 1;
  end

  // The link's four trios are released together once all of them wait
  int link_releases = 0;

  always @(posedge clk156) if (link.sync_release) link_releases <= link_releases + 1;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Reset from time 0, released after eight word clocks, then a start in word
  // mode through the register port so that calibration, the trim, training
  // and the sync word run on the held inputs.

  int unknown_outputs;
  int held;

  initial begin
    rst_n = 1'b0;
    for (int n = 0; n < TRIOS; n++) unknown[n] = '0;
    link_unknown = '0;
    #1000;
    checking = 1'b1;
    repeat (8) @(negedge clk156);
    rst_n = 1'b1;
    repeat (7) @(negedge clk156);
    link_reg_we    = 1'b1;
    link_reg_addr  = 7'h42;
    link_reg_wdata = 16'h0001;
    @(negedge clk156);
    reg_we         = 1'b1;
    reg_wdata      = 16'h0801;
    link_reg_addr  = 7'h40;
    link_reg_wdata = 16'h0801;
    @(negedge clk156);
    reg_we         = 1'b0;
    reg_wdata      = 16'h0000;
    link_reg_we    = 1'b0;
    link_reg_wdata = 16'h0000;
    for (int i = 0; i < CLOCKS; i++) begin
      @(negedge clk156);
      reg_addr      = 4'(i % 13);
      link_reg_addr = 7'(i % 73);
    end
    checking = 1'b0;
    unknown_outputs = 0;
    for (int n = 0; n < TRIOS; n++) unknown_outputs += $countones(unknown[n]);
    unknown_outputs += $countones(link_unknown);
    held = (waited >= 16) && !sync_hold;
    $display("checks = %0d", checks);
    $display("hold_released = %0d", held);
    $display("shared_calibration = %0d", dones == 1 && mismatches == 0);
    $display("link_released = %0d", link_releases != 0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
