// ==============================================================================
// vote_counter.sv   arbiter votes counted at the receiver
// ==============================================================================

`timescale 1ns / 1ps

module vote_counter
  import trio_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       word_valid,
  input  logic       late_rise,       // synchronised
  input  logic       late_fall,
  input  logic       request_valid,
  input  logic [2:0] request,         // {half, arbiter}
  output logic       pd_half,
  output logic       result_valid,
  output logic [6:0] votes
);

  localparam logic [5:0] WAIT_WORDS  = 6'd16;
  localparam logic [5:0] COUNT_WORDS = 6'd32;

  typedef enum logic [1:0] {
    VOTE_IDLE  = 2'd0,
    VOTE_WAIT  = 2'd1,
    VOTE_COUNT = 2'd2
  } vote_state_t;

  vote_state_t state;
  logic [1:0]  arbiter;
  logic [5:0]  words;
  logic [1:0]  late;

  always_comb begin
    case (arbiter)
      ARBITER_RISE: late = {1'b0, late_rise};
      ARBITER_FALL: late = {1'b0, late_fall};
      default:      late = {1'b0, late_rise} + {1'b0, late_fall};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= VOTE_IDLE;
      arbiter      <= ARBITER_RISE;
      words        <= '0;
      votes        <= '0;
      pd_half      <= 1'b0;
      result_valid <= 1'b0;
    end else begin
      result_valid <= 1'b0;
      if (request_valid) begin
        state   <= VOTE_WAIT;
        arbiter <= request[1:0];
        pd_half <= request[2];
        words   <= WAIT_WORDS;
        votes   <= '0;
      end else if (word_valid) begin
        case (state)
          VOTE_WAIT: begin
            words <= words - 6'd1;
            if (words == 6'd1) begin
              state <= VOTE_COUNT;
              words <= COUNT_WORDS;
            end
          end
          VOTE_COUNT: begin
            votes <= votes + {5'd0, late};
            words <= words - 6'd1;
            if (words == 6'd1) begin
              state        <= VOTE_IDLE;
              result_valid <= 1'b1;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
