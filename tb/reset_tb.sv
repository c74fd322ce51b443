// ==============================================================================
// reset_tb.sv   unknown outputs after reset, every clock domain
// ==============================================================================

`timescale 1ps / 1ps

module reset_tb;

  localparam int OUTPUTS = 17;
  localparam int CLOCKS  = 3000;       // word clocks after the reset is released

  logic clk156    = 1'b0;
  logic clk312    = 1'b0;
  logic rx_clk312 = 1'b0;
  logic rst_n;

  logic [23:0] tx_data;
  logic [4:0]  ac_code;
  logic [4:0]  b_code;
  logic        tx_en;
  logic        rx_en;
  logic        pd_half;
  logic [2:0]  zq_p;
  logic [2:0]  zq_n;
  logic        zq_sel;
  logic        zq_chop;
  logic        zq_round_up;
  logic        zq_round_down;
  logic        zq_en;
  logic [4:0]  trim_ab;
  logic [4:0]  trim_bc;
  logic [4:0]  trim_ca;
  logic [15:0] reg_rdata;

  logic [3:0]  reg_addr  = 4'h0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we    = 1'b0;

  logic [OUTPUTS-1:0] unknown = '0;
  int                 checks  = 0;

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

  trio_logic dut (
    .clk156        (clk156),
    .clk312        (clk312),
    .rx_clk312     (rx_clk312),
    .rst_n         (rst_n),
    .tx_data       (tx_data),
    .rx_q          (12'h000),
    .ac_code       (ac_code),
    .b_code        (b_code),
    .tx_en         (tx_en),
    .rx_en         (rx_en),
    .pd_half       (pd_half),
    .late_rise     (1'b0),
    .late_fall     (1'b0),
    .zq_p          (zq_p),
    .zq_n          (zq_n),
    .zq_sel        (zq_sel),
    .zq_chop       (zq_chop),
    .zq_round_up   (zq_round_up),
    .zq_round_down (zq_round_down),
    .zq_en         (zq_en),
    .zq_hi         (1'b0),
    .cmp_raw       (3'b000),
    .trim_ab       (trim_ab),
    .trim_bc       (trim_bc),
    .trim_ca       (trim_ca),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata)
  );

  // ----------------------------------------------------------------------------
  // Checks on both edges of every clock
  // ----------------------------------------------------------------------------

  logic checking = 1'b0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(tx_data), $isunknown(ac_code), $isunknown(b_code), $isunknown(tx_en),
           $isunknown(rx_en), $isunknown(pd_half), $isunknown(zq_p), $isunknown(zq_n),
           $isunknown(zq_sel), $isunknown(zq_chop), $isunknown(zq_round_up),
           $isunknown(zq_round_down), $isunknown(zq_en), $isunknown(trim_ab), $isunknown(trim_bc),
           $isunknown(trim_ca), $isunknown(reg_rdata)};
    unknown = unknown | now;
    checks  = checks + 1;
  endtask

  always @(clk156 or clk312 or rx_clk312) if (checking) #100 check_outputs();

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Reset from time 0, released after eight word clocks, then a start through
  // the register port so that calibration, the trim and training run on the
  // held inputs.

  initial begin
    rst_n = 1'b0;
    #1000;
    checking = 1'b1;
    repeat (8) @(negedge clk156);
    rst_n = 1'b1;
    repeat (8) @(negedge clk156);
    reg_we    = 1'b1;
    reg_wdata = 16'h0001;
    @(negedge clk156);
    reg_we    = 1'b0;
    reg_wdata = 16'h0000;
    for (int i = 0; i < CLOCKS; i++) begin
      @(negedge clk156);
      reg_addr = 4'(i % 11);
    end
    checking = 1'b0;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
