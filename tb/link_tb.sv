// ==============================================================================
// link_tb.sv   clocks, trio scopes and probes around trio_link
// ==============================================================================

`timescale 1ps / 1ps

// ------------------------------------------------------------------------------
// One trio's analog side, with the signal names of the single-trio bench
// ------------------------------------------------------------------------------
// The bench drives rx_q, cmp_raw, the arbiters and zq_hi here and reads the
// trio's tx_data and controls. rx_stop halts the receive clock whatever
// rx_en, so that a case can starve the trio's FIFO.

module link_trio_scope (
  input  logic        clk312,
  input  logic [2:0]  state,
  input  logic [23:0] tx_data,
  input  logic        tx_en,
  input  logic        rx_en,
  input  logic        pd_half,
  input  logic        zq_en,
  input  logic        zq_sel,
  input  logic        zq_chop,
  input  logic        zq_round_up,
  input  logic        zq_round_down,
  input  logic [2:0]  zq_p,
  input  logic [2:0]  zq_n,
  input  logic [4:0]  ac_code,
  input  logic [4:0]  b_code,
  input  logic [4:0]  trim_ab,
  input  logic [4:0]  trim_bc,
  input  logic [4:0]  trim_ca,
  output logic        rx_clk312,
  output logic [11:0] rx_q,
  output logic [2:0]  cmp_raw,
  output logic        late_rise,
  output logic        late_fall,
  output logic        zq_hi
);

  logic rx_free       = 1'b0;
  logic rx_stop       = 1'b0;
  int   rx_cycle_a_ps = 3200;
  int   rx_cycle_b_ps = 3200;
  int   rx_phase_ps   = 700;
  int   rx_cycle_ps;
  logic rx_second     = 1'b0;

  initial begin
    rx_clk312 = 1'b0;
    rx_q      = '0;
    cmp_raw   = '0;
    late_rise = 1'b0;
    late_fall = 1'b0;
    zq_hi     = 1'b0;
  end

  initial begin
    forever begin
      wait ((rx_free || rx_en) && !rx_stop);
      #(rx_phase_ps);
      while ((rx_free || rx_en) && !rx_stop) begin
        rx_cycle_ps = rx_second ? rx_cycle_b_ps : rx_cycle_a_ps;
        rx_second   = ~rx_second;
        rx_clk312   = 1'b1;
        #(rx_cycle_ps / 2);
        rx_clk312   = 1'b0;
        #(rx_cycle_ps - rx_cycle_ps / 2);
      end
    end
  end

  wire [31:0] controls = {5'd0, state, tx_en, rx_en, pd_half,
                          zq_en, zq_sel, zq_chop, zq_round_up, zq_round_down, zq_p, zq_n,
                          ac_code, b_code};
  wire [14:0] trims    = {trim_ca, trim_bc, trim_ab};

endmodule

// ------------------------------------------------------------------------------
// Link bench
// ------------------------------------------------------------------------------

module link_tb;

  // Transmit clocks, changed in one blocking step as in trio_tb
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

  logic                  rst_n;
  initial rst_n = 1'b0;

  logic [3:0]            rx_clk312;
  logic [3:0][23:0]      tx_data;
  logic [3:0][11:0]      rx_q;
  logic [3:0][4:0]       ac_code;
  logic [3:0][4:0]       b_code;
  logic [3:0]            tx_en;
  logic [3:0]            rx_en;
  logic [3:0]            pd_half;
  logic [3:0]            late_rise;
  logic [3:0]            late_fall;
  logic [3:0][2:0]       cmp_raw;
  logic [3:0][4:0]       trim_ab;
  logic [3:0][4:0]       trim_bc;
  logic [3:0][4:0]       trim_ca;
  logic [3:0]            trio_zq_hi;
  logic [2:0]            zq_p;
  logic [2:0]            zq_n;
  logic                  zq_sel;
  logic                  zq_chop;
  logic                  zq_round_up;
  logic                  zq_round_down;
  logic                  zq_en;

  logic [6:0]            reg_addr   = '0;
  logic [15:0]           reg_wdata  = '0;
  logic                  reg_we     = 1'b0;
  logic [15:0]           reg_rdata;
  logic [127:0]          user_data  = '0;
  logic                  user_valid = 1'b0;
  logic                  user_ready;
  logic [127:0]          out_data;
  logic [7:0]            out_code_error;
  logic                  out_valid;

  trio_link dut (
    .clk156         (clk156),
    .clk312         (clk312),
    .rx_clk312      (rx_clk312),
    .rst_n          (rst_n),
    .tx_data        (tx_data),
    .rx_q           (rx_q),
    .ac_code        (ac_code),
    .b_code         (b_code),
    .tx_en          (tx_en),
    .rx_en          (rx_en),
    .pd_half        (pd_half),
    .late_rise      (late_rise),
    .late_fall      (late_fall),
    .zq_p           (zq_p),
    .zq_n           (zq_n),
    .zq_sel         (zq_sel),
    .zq_chop        (zq_chop),
    .zq_round_up    (zq_round_up),
    .zq_round_down  (zq_round_down),
    .zq_en          (zq_en),
    .zq_hi          (trio_zq_hi[0]),
    .cmp_raw        (cmp_raw),
    .trim_ab        (trim_ab),
    .trim_bc        (trim_bc),
    .trim_ca        (trim_ca),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .user_data      (user_data),
    .user_valid     (user_valid),
    .user_ready     (user_ready),
    .out_data       (out_data),
    .out_code_error (out_code_error),
    .out_valid      (out_valid)
  );

  // ----------------------------------------------------------------------------
  // Trio scopes
  // ----------------------------------------------------------------------------
  // Only trio 0 runs zq_cal, so the other scopes see its controls at 0 and
  // their zq_hi goes nowhere.

  logic [3:0][2:0] trio_state;

  assign trio_state[0] = dut.trio[0].logic_trio.state;
  assign trio_state[1] = dut.trio[1].logic_trio.state;
  assign trio_state[2] = dut.trio[2].logic_trio.state;
  assign trio_state[3] = dut.trio[3].logic_trio.state;

  for (genvar t = 0; t < 4; t++) begin : trio
    localparam bit OWN = (t == 0);

    link_trio_scope lane (
      .clk312        (clk312),
      .state         (trio_state[t]),
      .tx_data       (tx_data[t]),
      .tx_en         (tx_en[t]),
      .rx_en         (rx_en[t]),
      .pd_half       (pd_half[t]),
      .zq_en         (OWN ? zq_en : 1'b0),
      .zq_sel        (OWN ? zq_sel : 1'b0),
      .zq_chop       (OWN ? zq_chop : 1'b0),
      .zq_round_up   (OWN ? zq_round_up : 1'b0),
      .zq_round_down (OWN ? zq_round_down : 1'b0),
      .zq_p          (zq_p),
      .zq_n          (zq_n),
      .ac_code       (ac_code[t]),
      .b_code        (b_code[t]),
      .trim_ab       (trim_ab[t]),
      .trim_bc       (trim_bc[t]),
      .trim_ca       (trim_ca[t]),
      .rx_clk312     (rx_clk312[t]),
      .rx_q          (rx_q[t]),
      .cmp_raw       (cmp_raw[t]),
      .late_rise     (late_rise[t]),
      .late_fall     (late_fall[t]),
      .zq_hi         (trio_zq_hi[t])
    );
  end

  // ----------------------------------------------------------------------------
  // Probes
  // ----------------------------------------------------------------------------

  // Beat taken by the four trios, as the source hands it over
  wire         beat_taken    = dut.tx_words_valid == 4'hF;
  wire [127:0] beat_sent     = {dut.tx_words[3][31:16], dut.tx_words[2][31:16],
                                dut.tx_words[1][31:16], dut.tx_words[0][31:16],
                                dut.tx_words[3][15:0], dut.tx_words[2][15:0],
                                dut.tx_words[1][15:0], dut.tx_words[0][15:0]};
  wire         sync_release  = dut.sync_release;
  wire [3:0]   sync_waiting  = dut.sync_waiting;
  wire         aligned       = dut.aligned;
  wire [3:0]   deskew_fail   = dut.deskew_fail;
  wire [3:0]   fifo_error    = dut.fifo_error;

  // Pairs held by each FIFO as its read side sees them, and the head
  wire [3:0][3:0] fifo_count = {dut.deskew.trio[3].fifo.rd_count, dut.deskew.trio[2].fifo.rd_count,
                                dut.deskew.trio[1].fifo.rd_count, dut.deskew.trio[0].fifo.rd_count};
  wire [3:0]      head_valid = dut.deskew.head_valid;

endmodule
