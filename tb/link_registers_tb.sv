// ==============================================================================
// link_registers_tb.sv   link register pages against four trio models
// ==============================================================================

`timescale 1ps / 1ps

module link_registers_tb;

  logic             clk   = 1'b0;
  logic             rst_n = 1'b0;
  logic [6:0]       reg_addr  = 7'h41;
  logic [15:0]      reg_wdata = '0;
  logic             reg_we    = 1'b0;
  logic [15:0]      reg_rdata;
  logic [3:0][3:0]  trio_addr;
  logic [3:0]       trio_we;
  logic [3:0][15:0] trio_rdata;
  logic [3:0][15:0] trio_status;
  logic [3:0]       trio_status_fresh;
  logic             command_start;
  logic             command_train;
  logic             command_wake;
  logic             prbs_select;
  logic             fifo_clear;

  logic [3:0]       deskew_fail     = 4'b1010;
  logic [3:0]       fifo_error      = 4'b0110;
  logic             aligned         = 1'b1;
  logic             holding         = 1'b0;
  logic             hold_timeout    = 1'b1;
  logic             checker_locked  = 1'b1;
  logic [3:0]       sync_waiting    = 4'b1001;
  logic [15:0]      word_errors     = 16'h1234;
  logic [15:0]      code_errors     = 16'hBEEF;
  logic [15:0]      bring_up_clocks = 16'd1234;
  logic [3:0][7:0]  arrival         = {8'd255, 8'd3, 8'd0, 8'd1};

  link_registers registers (
    .clk               (clk),
    .rst_n             (rst_n),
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

  always #3200 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Trio models
  // ----------------------------------------------------------------------------
  // Each trio holds 16 registers read one clock after the address. Its
  // status (address 1) changes every clock, so a stale watch shows.

  int          clock_count = 0;
  logic [15:0] storage [4][16];
  int          watch_right [4] = '{0, 0, 0, 0};
  int          watch_wrong [4] = '{0, 0, 0, 0};
  int          watch_stale [4] = '{0, 0, 0, 0};
  int          addressed [4] = '{0, 0, 0, 0};

  function automatic logic [15:0] status_of(input int trio, input int clock);
    status_of = 16'(trio * 4096 + (clock * 7) % 4096);
  endfunction

  for (genvar t = 0; t < 4; t++) begin : trio
    always @(posedge clk) begin
      if (trio_we[t]) begin
        storage[t][trio_addr[t]] <= reg_wdata;
        $display("trio_write %0d %0d %0d %0d", clock_count, t, trio_addr[t], reg_wdata);
      end
      trio_rdata[t] <= (trio_addr[t] == 4'd1) ? status_of(t, clock_count) : storage[t][trio_addr[t]];

      // The watch shows the status of two clocks before
      if (rst_n && clock_count > 4) begin
        if (trio_status_fresh[t] && trio_status[t] == status_of(t, clock_count - 2)) watch_right[t]++;
        else if (trio_status_fresh[t])                                             watch_wrong[t]++;
        else                                                                       watch_stale[t]++;
        if ((reg_addr[6:4] == 3'(t) && reg_addr[3:0] != 4'd1) || (reg_we && reg_addr == 7'h40)) addressed[t]++;
      end
    end
  end

  always @(posedge clk) begin
    clock_count <= clock_count + 1;
    if (rst_n && command_start) $display("command %0d start", clock_count);
    if (rst_n && command_train) $display("command %0d train", clock_count);
    if (rst_n && command_wake)  $display("command %0d wake", clock_count);
    if (rst_n && fifo_clear)    $display("clear %0d", clock_count);
  end

  // ----------------------------------------------------------------------------
  // Host
  // ----------------------------------------------------------------------------

  task automatic write(input logic [6:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    $display("write %0d %0d %0d", clock_count, address, data);
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [6:0] address);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    $display("read %0d %0d %0d", clock_count - 1, address, reg_rdata);
  endtask

  initial begin
    for (int t = 0; t < 4; t++)
      for (int r = 0; r < 16; r++) storage[t][r] = 16'(t * 256 + r);
    repeat (2) @(negedge clk);
    $display("reset %0d %0d %0d %0d %0d %0d", reg_rdata, command_start, command_train, command_wake,
             prbs_select, fifo_clear);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Trio pages, then a read of each register of every page
    for (int t = 0; t < 4; t++) write(7'(16 * t + 2), 16'(1000 + t));
    for (int t = 0; t < 4; t++) write(7'(16 * t + 10), 16'(2000 + t));
    for (int a = 0; a < 128; a++) read(7'(a));

    // Broadcast commands and controls
    write(7'h40, 16'h0001);
    write(7'h40, 16'h0B32);
    write(7'h40, 16'h0008);
    write(7'h40, 16'hFFF0);
    read(7'h40);
    write(7'h42, 16'h0001);
    read(7'h42);
    write(7'h42, 16'h0003);
    read(7'h42);
    write(7'h42, 16'h0000);
    read(7'h42);
    for (int a = 64; a < 80; a++) read(7'(a));

    // Trio 2's page held on another register, trio 1's on its status
    @(negedge clk);
    reg_addr = 7'h25;
    repeat (30) @(negedge clk);
    reg_addr = 7'h11;
    repeat (30) @(negedge clk);
    for (int t = 0; t < 4; t++)
      $display("watch %0d %0d %0d %0d %0d", t, watch_right[t], watch_wrong[t], watch_stale[t], addressed[t]);
    $finish;
  end

endmodule
