// ==============================================================================
// registers.sv   register port, codes and controls
// ==============================================================================

`timescale 1ns / 1ps

module registers
  import trio_pkg::*;
#(
  parameter logic [7:0] SETTLE_WAKE = 8'd1,          // word clocks, comparator wake and driver enable
  parameter logic [5:0] SETTLE_CAL  = 6'd3           // word clocks, zq_cal settles in 13.5 ns at ss, -40 C
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        zq_load_p,
  input  logic        zq_load_n,
  input  logic [2:0]  zq_value_p,
  input  logic [2:0]  zq_value_n,
  input  logic        code_load,
  input  logic [4:0]  ac_value,
  input  logic [4:0]  b_value,
  input  logic        trim_load,
  input  logic [14:0] trim_value,       // {ca, bc, ab}

  input  logic [15:0] status,
  input  logic [15:0] error_count,
  input  logic [15:0] train_clocks,
  input  logic [15:0] wake_clocks,
  input  logic [15:0] word_errors,
  input  logic [15:0] code_errors,

  output logic [4:0]  ac_code,
  output logic [4:0]  b_code,
  output logic [2:0]  zq_p,
  output logic [2:0]  zq_n,
  output logic [4:0]  trim_ab,
  output logic [4:0]  trim_bc,
  output logic [4:0]  trim_ca,
  output logic [7:0]  settle_wake,
  output logic [5:0]  settle_cal,
  output logic        override,
  output logic        trim_override,
  output wire_state_t start_state,
  output logic        word_mode,
  output logic        command_start,
  output logic        command_train,
  output logic        command_idle,
  output logic        command_wake
);

  // ----------------------------------------------------------------------------
  // Addresses
  // ----------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS  = 4'h1;
  localparam logic [3:0] ADDR_AC_CODE = 4'h2;
  localparam logic [3:0] ADDR_B_CODE  = 4'h3;
  localparam logic [3:0] ADDR_ZQ_P    = 4'h4;
  localparam logic [3:0] ADDR_ZQ_N    = 4'h5;
  localparam logic [3:0] ADDR_ERRORS  = 4'h6;
  localparam logic [3:0] ADDR_TRAIN   = 4'h7;
  localparam logic [3:0] ADDR_SETTLE  = 4'h8;
  localparam logic [3:0] ADDR_WAKE    = 4'h9;
  localparam logic [3:0] ADDR_TRIM    = 4'hA;
  localparam logic [3:0] ADDR_WORD    = 4'hB;
  localparam logic [3:0] ADDR_CODE    = 4'hC;

  logic write_control;

  assign write_control = reg_we && (reg_addr == ADDR_CONTROL);

  // ----------------------------------------------------------------------------
  // Storage
  // ----------------------------------------------------------------------------
  // The calibration, the trim and the skew search load their codes over any
  // write of the same cycle.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ac_code       <= '0;
      b_code        <= '0;
      zq_p          <= 3'd3;
      zq_n          <= 3'd3;
      trim_ab       <= '0;
      trim_bc       <= '0;
      trim_ca       <= '0;
      settle_wake   <= SETTLE_WAKE;
      settle_cal    <= SETTLE_CAL;
      override      <= 1'b0;
      trim_override <= 1'b0;
      start_state   <= STATE_PX;
      word_mode     <= 1'b0;
      command_start <= 1'b0;
      command_train <= 1'b0;
      command_idle  <= 1'b0;
      command_wake  <= 1'b0;
    end else begin
      command_start <= write_control & reg_wdata[0];
      command_train <= write_control & reg_wdata[1];
      command_idle  <= write_control & reg_wdata[2];
      command_wake  <= write_control & reg_wdata[3];

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            override      <= reg_wdata[4];
            trim_override <= reg_wdata[5];
            start_state   <= reg_wdata[10:8];
            word_mode     <= reg_wdata[11];
          end
          ADDR_AC_CODE: ac_code <= reg_wdata[4:0];
          ADDR_B_CODE:  b_code  <= reg_wdata[4:0];
          ADDR_ZQ_P:    zq_p    <= reg_wdata[2:0];
          ADDR_ZQ_N:    zq_n    <= reg_wdata[2:0];
          ADDR_TRIM:    {trim_ca, trim_bc, trim_ab} <= reg_wdata[14:0];
          ADDR_SETTLE: begin
            settle_wake <= reg_wdata[7:0];
            settle_cal  <= reg_wdata[13:8];
          end
          default: ;
        endcase
      end

      if (zq_load_p) zq_p <= zq_value_p;
      if (zq_load_n) zq_n <= zq_value_n;
      if (code_load) begin
        ac_code <= ac_value;
        b_code  <= b_value;
      end
      if (trim_load) {trim_ca, trim_bc, trim_ab} <= trim_value;
    end
  end

  // ----------------------------------------------------------------------------
  // Read data, one clock after the address
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL: reg_rdata <= {4'd0, word_mode, start_state, 2'd0, trim_override, override, 4'd0};
        ADDR_STATUS:  reg_rdata <= status;
        ADDR_AC_CODE: reg_rdata <= {11'd0, ac_code};
        ADDR_B_CODE:  reg_rdata <= {11'd0, b_code};
        ADDR_ZQ_P:    reg_rdata <= {13'd0, zq_p};
        ADDR_ZQ_N:    reg_rdata <= {13'd0, zq_n};
        ADDR_ERRORS:  reg_rdata <= error_count;
        ADDR_TRAIN:   reg_rdata <= train_clocks;
        ADDR_SETTLE:  reg_rdata <= {2'd0, settle_cal, settle_wake};
        ADDR_WAKE:    reg_rdata <= wake_clocks;
        ADDR_TRIM:    reg_rdata <= {1'b0, trim_ca, trim_bc, trim_ab};
        ADDR_WORD:    reg_rdata <= word_errors;
        ADDR_CODE:    reg_rdata <= code_errors;
        default:      reg_rdata <= '0;
      endcase
    end
  end

endmodule
