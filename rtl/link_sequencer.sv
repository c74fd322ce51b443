// ==============================================================================
// link_sequencer.sv   sync hold of the four trios and bring-up time
// ==============================================================================

`timescale 1ns / 1ps

module link_sequencer
  import trio_pkg::*;
#(
  parameter logic [12:0] HOLD_LIMIT = 13'd8191       // word clocks from the first trio waiting
) (
  input  logic            clk,
  input  logic            rst_n,

  input  logic            command_start,           // broadcast commands, in the clock the trios take them
  input  logic            command_train,
  input  logic            command_wake,

  input  logic [3:0]      sync_waiting,
  input  logic [3:0][2:0] trio_state,              // as last read from each trio's status
  input  logic [3:0]      trio_state_fresh,

  output logic            sync_hold,
  output logic            sync_release,            // the clock the trios are let go
  output logic            holding,
  output logic            hold_timeout,
  output logic [15:0]     bring_up_clocks
);

  // A state read reflects the trio two clocks before it lands
  localparam logic [1:0] READ_DELAY = 2'd2;

  logic        command;
  logic [12:0] hold_clocks;
  logic        counting;
  logic [1:0]  read_wait;
  logic [3:0]  state_known;
  logic [3:0]  in_data;

  assign command = command_start | command_train | command_wake;
  assign holding = sync_hold && (sync_waiting != 4'd0);

  // ----------------------------------------------------------------------------
  // Hold
  // ----------------------------------------------------------------------------
  // sync_hold falls for one clock once all four wait, so every trio sends
  // its sync word in the same word clock. After a time-out the hold stays
  // open, so that a late trio cannot wait alone, until the next command.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_hold    <= 1'b1;
      sync_release <= 1'b0;
      hold_timeout <= 1'b0;
      hold_clocks  <= '0;
    end else begin
      sync_release <= 1'b0;
      if (command) begin
        sync_hold    <= 1'b1;
        hold_timeout <= 1'b0;
        hold_clocks  <= '0;
      end else if (!sync_hold) begin
        sync_hold <= hold_timeout ? 1'b0 : 1'b1;
      end else if (sync_waiting == 4'hF) begin
        sync_hold    <= 1'b0;
        sync_release <= 1'b1;
        hold_clocks  <= '0;
      end else if (sync_waiting != 4'd0) begin
        if (hold_clocks == HOLD_LIMIT) begin
          sync_hold    <= 1'b0;
          sync_release <= 1'b1;
          hold_timeout <= 1'b1;
          hold_clocks  <= '0;
        end else begin
          hold_clocks <= hold_clocks + 13'd1;
        end
      end else begin
        hold_clocks <= '0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Bring-up time
  // ----------------------------------------------------------------------------
  // Word clocks from a start, train or wake command until all four trios read
  // as in data. Reads that were under way at the command are not taken.

  always_comb begin
    for (int t = 0; t < 4; t++) in_data[t] = state_known[t] && (trio_state[t] == SEQ_DATA);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting        <= 1'b0;
      read_wait       <= '0;
      state_known     <= '0;
      bring_up_clocks <= '0;
    end else begin
      if (read_wait != 2'd0) read_wait <= read_wait - 2'd1;
      else                   state_known <= state_known | trio_state_fresh;

      if (command) begin
        counting        <= 1'b1;
        read_wait       <= READ_DELAY;
        state_known     <= '0;
        bring_up_clocks <= 16'd1;
      end else if (counting) begin
        if (in_data == 4'hF)                counting        <= 1'b0;
        else if (bring_up_clocks != 16'hFFFF) bring_up_clocks <= bring_up_clocks + 16'd1;
      end
    end
  end

endmodule
