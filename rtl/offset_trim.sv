// ==============================================================================
// offset_trim.sv   comparator offset trim search, three comparators at once
// ==============================================================================

`timescale 1ns / 1ps

module offset_trim #(
  parameter logic [4:0] SETTLE = 5'd4,       // word clocks after every code change
  parameter logic [5:0] VOTES  = 6'd16       // samples a read, at least 1
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            abort,
  input  logic [2:0]      high,             // synchronised, {ca, bc, ab}
  output logic            done,
  output logic            fail,
  output logic            load,
  output logic [2:0][4:0] value             // sign and magnitude, {ca, bc, ab}
);

  typedef enum logic [1:0] {
    TRIM_IDLE   = 2'd0,
    TRIM_SETTLE = 2'd1,
    TRIM_COUNT  = 2'd2,
    TRIM_DECIDE = 2'd3
  } trim_state_t;

  // The code register and the synchroniser's two flops come on top of the
  // analog settle time. The first read also waits for the transmit pipeline
  // and for the wires to settle at mid.
  localparam logic [6:0] SYNC_DELAY  = 7'd3;
  localparam logic [6:0] START_DELAY = 7'd4;

  trim_state_t     state;
  logic [4:0]      probe;           // bit under test, one-hot
  logic [2:0][4:0] below;           // highest level read low so far
  logic [2:0][5:0] count;
  logic [2:0][4:0] below_next;
  logic [2:0]      vote_high;
  logic [6:0]      wait_clocks;
  logic [5:0]      samples;

  // ----------------------------------------------------------------------------
  // Levels and codes
  // ----------------------------------------------------------------------------
  // A level is the signed trim plus 16, so level 1 is -15 and 31 is +15.
  // Level 0 is never applied and stands for a read low below the range.

  function automatic logic [4:0] code_of(input logic [4:0] level);
    if (level[4]) code_of = {1'b1, level[3:0]};
    else          code_of = {1'b0, ~level[3:0] + 4'd1};
  endfunction

  always_comb begin
    for (int k = 0; k < 3; k++) begin
      vote_high[k]  = (count[k] > {1'b0, VOTES[5:1]});
      below_next[k] = vote_high[k] ? below[k] : (below[k] | probe);
    end
  end

  // ----------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------
  // Each comparator keeps the probe bit while it reads low, so after five
  // reads below is its highest level read low and below + 1 the lowest read
  // high. Below 0 means high already at -15, below 31 still low at +15, and
  // either keeps its end code and fails.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= TRIM_IDLE;
      probe       <= '0;
      below       <= '0;
      count       <= '0;
      wait_clocks <= '0;
      samples     <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
      load        <= 1'b0;
      value       <= '0;
    end else begin
      done <= 1'b0;
      load <= 1'b0;

      if (abort) begin
        state <= TRIM_IDLE;
      end else begin
        case (state)
          TRIM_IDLE: if (start) begin
            state       <= TRIM_SETTLE;
            probe       <= 5'b10000;
            below       <= '0;
            fail        <= 1'b0;
            load        <= 1'b1;
            value       <= {3{code_of(5'd16)}};
            wait_clocks <= START_DELAY + {2'd0, SETTLE} + SYNC_DELAY;
          end

          TRIM_SETTLE: begin
            wait_clocks <= wait_clocks - 7'd1;
            if (wait_clocks <= 7'd1) begin
              state   <= TRIM_COUNT;
              count   <= '0;
              samples <= VOTES;
            end
          end

          TRIM_COUNT: begin
            for (int k = 0; k < 3; k++) count[k] <= count[k] + {5'd0, high[k]};
            samples <= samples - 6'd1;
            if (samples <= 6'd1) state <= TRIM_DECIDE;
          end

          TRIM_DECIDE: begin
            below <= below_next;
            probe <= probe >> 1;
            load  <= 1'b1;
            if (probe[0]) begin
              state <= TRIM_IDLE;
              done  <= 1'b1;
              for (int k = 0; k < 3; k++) begin
                value[k] <= code_of((below_next[k] == 5'd31) ? 5'd31 : below_next[k] + 5'd1);
                if (below_next[k] == 5'd0 || below_next[k] == 5'd31) fail <= 1'b1;
              end
            end else begin
              state       <= TRIM_SETTLE;
              wait_clocks <= {2'd0, SETTLE} + SYNC_DELAY;
              for (int k = 0; k < 3; k++) value[k] <= code_of(below_next[k] | (probe >> 1));
            end
          end

          default: state <= TRIM_IDLE;
        endcase
      end
    end
  end

endmodule
