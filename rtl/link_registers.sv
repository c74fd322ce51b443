// ==============================================================================
// link_registers.sv   register pages of the four trios and the link
// ==============================================================================

`timescale 1ns / 1ps

module link_registers (
  input  logic             clk,
  input  logic             rst_n,

  input  logic [6:0]       reg_addr,           // page in 6:4, register in 3:0
  input  logic [15:0]      reg_wdata,
  input  logic             reg_we,
  output logic [15:0]      reg_rdata,

  output logic [3:0][3:0]  trio_addr,
  output logic [3:0]       trio_we,
  input  logic [3:0][15:0] trio_rdata,
  output logic [3:0][15:0] trio_status,        // each trio's status as last read
  output logic [3:0]       trio_status_fresh,

  output logic             command_start,
  output logic             command_train,
  output logic             command_wake,
  output logic             prbs_select,
  output logic             fifo_clear,

  input  logic [3:0]       deskew_fail,
  input  logic [3:0]       fifo_error,
  input  logic             aligned,
  input  logic             holding,
  input  logic             hold_timeout,
  input  logic             checker_locked,
  input  logic [3:0]       sync_waiting,
  input  logic [15:0]      word_errors,
  input  logic [15:0]      code_errors,
  input  logic [15:0]      bring_up_clocks,
  input  logic [3:0][7:0]  arrival
);

  // ----------------------------------------------------------------------------
  // Addresses
  // ----------------------------------------------------------------------------

  localparam logic [2:0] PAGE_LINK = 3'd4;

  localparam logic [3:0] ADDR_CONTROL      = 4'h0;
  localparam logic [3:0] ADDR_STATUS       = 4'h1;
  localparam logic [3:0] ADDR_LINK_CONTROL = 4'h2;
  localparam logic [3:0] ADDR_WORD_ERRORS  = 4'h3;
  localparam logic [3:0] ADDR_CODE_ERRORS  = 4'h4;
  localparam logic [3:0] ADDR_BRING_UP     = 4'h5;
  localparam logic [3:0] ADDR_ARRIVAL_LOW  = 4'h6;
  localparam logic [3:0] ADDR_ARRIVAL_HIGH = 4'h7;
  localparam logic [3:0] ADDR_STATES       = 4'h8;

  // A trio's own status address, read whenever its page is not addressed
  localparam logic [3:0] TRIO_STATUS = 4'h1;

  logic [2:0]  page;
  logic [3:0]  register;
  logic        link_write;
  logic        broadcast;
  logic [2:0]  page_taken;
  logic [3:0]  status_read;
  logic [15:0] link_rdata;

  logic [1:0]  overrides;
  logic [3:0]  control_high;

  assign page       = reg_addr[6:4];
  assign register   = reg_addr[3:0];
  assign link_write = reg_we && (page == PAGE_LINK);
  assign broadcast  = link_write && (register == ADDR_CONTROL);

  // ----------------------------------------------------------------------------
  // Trio pages
  // ----------------------------------------------------------------------------
  // A write of the link's control register reaches every trio's control
  // register in the same clock.

  always_comb begin
    for (int t = 0; t < 4; t++) begin
      if (broadcast) begin
        trio_addr[t] = ADDR_CONTROL;
        trio_we[t]   = 1'b1;
      end else if (page == 3'(t)) begin
        trio_addr[t] = register;
        trio_we[t]   = reg_we;
      end else begin
        trio_addr[t] = TRIO_STATUS;
        trio_we[t]   = 1'b0;
      end
    end
  end

  // Status watch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      status_read       <= '0;
      trio_status       <= '0;
      trio_status_fresh <= '0;
    end else begin
      for (int t = 0; t < 4; t++) begin
        status_read[t]       <= (trio_addr[t] == TRIO_STATUS);
        trio_status_fresh[t] <= status_read[t];
        if (status_read[t]) trio_status[t] <= trio_rdata[t];
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Link page
  // ----------------------------------------------------------------------------
  // The control bits are kept as the trios keep them, commands acting for
  // one clock and reading as 0.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      overrides     <= '0;
      control_high  <= '0;
      prbs_select   <= 1'b0;
      fifo_clear    <= 1'b0;
      command_start <= 1'b0;
      command_train <= 1'b0;
      command_wake  <= 1'b0;
    end else begin
      command_start <= broadcast & reg_wdata[0];
      command_train <= broadcast & reg_wdata[1];
      command_wake  <= broadcast & reg_wdata[3];
      fifo_clear    <= link_write && (register == ADDR_LINK_CONTROL) && reg_wdata[1];

      if (broadcast) begin
        overrides    <= reg_wdata[5:4];
        control_high <= reg_wdata[11:8];
      end
      if (link_write && register == ADDR_LINK_CONTROL) prbs_select <= reg_wdata[0];
    end
  end

  // ----------------------------------------------------------------------------
  // Read data, one clock after the address
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      page_taken <= PAGE_LINK;
      link_rdata <= '0;
    end else begin
      page_taken <= page;
      case (register)
        ADDR_CONTROL:      link_rdata <= {4'd0, control_high, 2'd0, overrides, 4'd0};
        ADDR_STATUS:       link_rdata <= {sync_waiting, checker_locked, hold_timeout, holding, aligned,
                                          fifo_error, deskew_fail};
        ADDR_LINK_CONTROL: link_rdata <= {15'd0, prbs_select};
        ADDR_WORD_ERRORS:  link_rdata <= word_errors;
        ADDR_CODE_ERRORS:  link_rdata <= code_errors;
        ADDR_BRING_UP:     link_rdata <= bring_up_clocks;
        ADDR_ARRIVAL_LOW:  link_rdata <= {arrival[1], arrival[0]};
        ADDR_ARRIVAL_HIGH: link_rdata <= {arrival[3], arrival[2]};
        ADDR_STATES:       link_rdata <= {4'd0, trio_status[3][2:0], trio_status[2][2:0],
                                          trio_status[1][2:0], trio_status[0][2:0]};
        default:           link_rdata <= '0;
      endcase
    end
  end

  assign reg_rdata = (page_taken < PAGE_LINK)  ? trio_rdata[page_taken[1:0]] :
                     (page_taken == PAGE_LINK) ? link_rdata : '0;

endmodule
