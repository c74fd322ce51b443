// ==============================================================================
// zq_calibration.sv   driver impedance search against zq_cal
// ==============================================================================

`timescale 1ns / 1ps

module zq_calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [5:0] settle,          // word clocks after every change
  input  logic       hi,              // synchronised
  output logic       done,
  output logic       fail,
  output logic       load_p,
  output logic       load_n,
  output logic [2:0] code,
  output logic       sel,
  output logic       chop,
  output logic       round_up,
  output logic       round_down,
  output logic       enable
);

  typedef enum logic [2:0] {
    CAL_IDLE   = 3'd0,
    CAL_SETTLE = 3'd1,
    CAL_READ   = 3'd2,
    CAL_VOTE   = 3'd3,
    CAL_LOAD   = 3'd4
  } cal_state_t;

  // The synchroniser's two flops come on top of the analog settle time
  localparam logic [6:0] SYNC_DELAY = 7'd3;

  cal_state_t state;
  logic       rounding;
  logic [3:0] found;              // first code that votes hi, 8 when none does
  logic [6:0] wait_clocks;
  logic [2:0] reads;
  logic [3:0] count;
  logic       vote_hi;
  logic       beyond;
  logic       fail_p;
  logic       fail_n;

  assign vote_hi = (count > 4'd4);
  assign fail    = fail_p | fail_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= CAL_IDLE;
      rounding    <= 1'b0;
      found       <= '0;
      wait_clocks <= '0;
      reads       <= '0;
      count       <= '0;
      beyond      <= 1'b0;
      fail_p      <= 1'b0;
      fail_n      <= 1'b0;
      done        <= 1'b0;
      load_p      <= 1'b0;
      load_n      <= 1'b0;
      code        <= '0;
      sel         <= 1'b0;
      chop        <= 1'b0;
      round_up    <= 1'b0;
      round_down  <= 1'b0;
      enable      <= 1'b0;
    end else begin
      done   <= 1'b0;
      load_p <= 1'b0;
      load_n <= 1'b0;

      if (abort) begin
        state      <= CAL_IDLE;
        chop       <= 1'b0;
        round_up   <= 1'b0;
        round_down <= 1'b0;
        enable     <= 1'b0;
      end else begin
        case (state)
          CAL_IDLE: if (start) begin
            state       <= CAL_SETTLE;
            rounding    <= 1'b0;
            code        <= '0;
            sel         <= 1'b0;
            enable      <= 1'b1;
            fail_p      <= 1'b0;
            fail_n      <= 1'b0;
            load_p      <= 1'b1;
            count       <= '0;
            wait_clocks <= {1'b0, settle} + SYNC_DELAY;
          end

          CAL_SETTLE: begin
            wait_clocks <= wait_clocks - 7'd1;
            if (wait_clocks <= 7'd1) begin
              state <= CAL_READ;
              reads <= 3'd4;
            end
          end

          // Four reads straight, then four chopped; chop inverts the answer
          // inside zq_cal, so both halves count hi the same way
          CAL_READ: begin
            count <= count + {3'd0, hi};
            reads <= reads - 3'd1;
            if (reads == 3'd1) begin
              if (!chop) begin
                chop        <= 1'b1;
                state       <= CAL_SETTLE;
                wait_clocks <= {1'b0, settle} + SYNC_DELAY;
              end else begin
                state <= CAL_VOTE;
              end
            end
          end

          CAL_VOTE: begin
            chop        <= 1'b0;
            count       <= '0;
            wait_clocks <= {1'b0, settle} + SYNC_DELAY;
            state       <= CAL_SETTLE;
            if (!rounding) begin
              // Linear search from code 0 upward, then the rounding read at
              // the first code that votes hi, a half step below it, or at
              // code 7 a half step above when no code does
              if (vote_hi || code == 3'd7) begin
                found    <= vote_hi ? {1'b0, code} : 4'd8;
                rounding <= 1'b1;
                if (vote_hi) round_down <= 1'b1;
                else         round_up   <= 1'b1;
              end else begin
                code <= code + 3'd1;
                if (sel) load_n <= 1'b1;
                else     load_p <= 1'b1;
              end
            end else begin
              // A target beyond an end code fails only when the rounding
              // read also finds it beyond that code
              state      <= CAL_LOAD;
              round_up   <= 1'b0;
              round_down <= 1'b0;
              if (found == 4'd8) begin
                code   <= 3'd7;
                beyond <= ~vote_hi;
              end else if (found == 4'd0) begin
                code   <= 3'd0;
                beyond <= vote_hi;
              end else begin
                code   <= vote_hi ? found[2:0] - 3'd1 : found[2:0];
                beyond <= 1'b0;
              end
              if (sel) load_n <= 1'b1;
              else     load_p <= 1'b1;
            end
          end

          CAL_LOAD: begin
            if (!sel) begin
              fail_p      <= beyond;
              sel         <= 1'b1;
              code        <= '0;
              load_n      <= 1'b1;
              rounding    <= 1'b0;
              state       <= CAL_SETTLE;
              wait_clocks <= {1'b0, settle} + SYNC_DELAY;
            end else begin
              fail_n <= beyond;
              state  <= CAL_IDLE;
              enable <= 1'b0;
              done   <= 1'b1;
            end
          end

          default: state <= CAL_IDLE;
        endcase
      end
    end
  end

endmodule
