// ==============================================================================
// skew_search.sv   delay-code search on the arbiter votes
// ==============================================================================

`timescale 1ns / 1ps

module skew_search
  import trio_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  output logic       request_valid,
  output logic [2:0] request,         // {half, arbiter}
  input  logic       request_ready,
  input  logic       result_valid,
  input  logic [6:0] votes,
  output logic       load,
  output logic [4:0] ac_value,
  output logic [4:0] b_value,
  output logic       done,
  output logic       skew_fail,
  output logic       timeout
);

  typedef enum logic [1:0] {
    SKEW_IDLE    = 2'd0,
    SKEW_REQUEST = 2'd1,
    SKEW_WAIT    = 2'd2,
    SKEW_DECIDE  = 2'd3
  } skew_state_t;

  typedef enum logic [1:0] {
    READ_SIGN   = 2'd0,
    READ_BINARY = 2'd1,
    READ_ROUND  = 2'd2
  } read_kind_t;

  localparam logic [7:0] READ_LIMIT = 8'd255;

  skew_state_t state;
  read_kind_t  kind;
  logic        b_late;        // sign read: B late, so the AC line moves
  logic        falling;       // arbiter under search
  logic [4:0]  code;
  logic [4:0]  trial;
  logic [2:0]  bit_index;
  logic [6:0]  balance_rise;  // rising change in quarter steps
  logic [6:0]  result;
  logic [7:0]  wait_clocks;

  logic        late;
  logic [4:0]  kept;
  logic [4:0]  next_trial;
  logic        nearer_late_side;
  logic [6:0]  balance;
  logic [7:0]  middle;

  // ----------------------------------------------------------------------------
  // Decisions
  // ----------------------------------------------------------------------------
  // A read is late when more than half of its votes are; the sign read sums
  // both arbiters over the same 32 word clocks.

  assign late             = (kind == READ_SIGN) ? (result > 7'd32) : (result > 7'd16);
  assign kept             = (late == b_late) ? trial : code;
  assign next_trial       = kept | (5'd1 << (bit_index - 3'd1));
  assign nearer_late_side = ~late;

  // The half step on CA reads the late side as if it were half a step nearer
  // the balance, so the balance sits a quarter step from the nearer code
  assign balance = {code, 2'b00} + (((b_late == nearer_late_side)) ? 7'd1 : 7'd3);
  assign middle  = {1'b0, balance_rise} + {1'b0, balance} + 8'd4;

  // ----------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------

  task automatic apply(input logic [4:0] value);
    load     <= 1'b1;
    ac_value <= b_late ? value : 5'd0;
    b_value  <= b_late ? 5'd0 : value;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SKEW_IDLE;
      kind          <= READ_SIGN;
      b_late        <= 1'b0;
      falling       <= 1'b0;
      code          <= '0;
      trial         <= '0;
      bit_index     <= '0;
      balance_rise  <= '0;
      result        <= '0;
      wait_clocks   <= '0;
      request_valid <= 1'b0;
      request       <= '0;
      load          <= 1'b0;
      ac_value      <= '0;
      b_value       <= '0;
      done          <= 1'b0;
      skew_fail     <= 1'b0;
      timeout       <= 1'b0;
    end else begin
      request_valid <= 1'b0;
      load          <= 1'b0;
      done          <= 1'b0;

      if (abort) begin
        state <= SKEW_IDLE;
      end else begin
        case (state)
          SKEW_IDLE: if (start) begin
            state     <= SKEW_REQUEST;
            kind      <= READ_SIGN;
            falling   <= 1'b0;
            skew_fail <= 1'b0;
            timeout   <= 1'b0;
            request   <= {1'b0, ARBITER_BOTH};
            load      <= 1'b1;
            ac_value  <= '0;
            b_value   <= '0;
          end

          SKEW_REQUEST: if (request_ready) begin
            request_valid <= 1'b1;
            wait_clocks   <= '0;
            state         <= SKEW_WAIT;
          end

          SKEW_WAIT: begin
            wait_clocks <= wait_clocks + 8'd1;
            if (result_valid) begin
              result <= votes;
              state  <= SKEW_DECIDE;
            end else if (wait_clocks == READ_LIMIT) begin
              timeout <= 1'b1;
              done    <= 1'b1;
              state   <= SKEW_IDLE;
            end
          end

          SKEW_DECIDE: begin
            state <= SKEW_REQUEST;
            case (kind)
              READ_SIGN: begin
                b_late    <= late;
                kind      <= READ_BINARY;
                code      <= '0;
                trial     <= 5'd16;
                bit_index <= 3'd4;
                request   <= {1'b0, ARBITER_RISE};
                load      <= 1'b1;
                ac_value  <= late ? 5'd16 : 5'd0;
                b_value   <= late ? 5'd0 : 5'd16;
              end

              READ_BINARY: begin
                code <= kept;
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  trial     <= next_trial;
                  apply(next_trial);
                end else if (kept == 5'd31) begin
                  skew_fail <= 1'b1;
                  done      <= 1'b1;
                  state     <= SKEW_IDLE;
                  apply(5'd31);
                end else begin
                  // Rounding read on the late side of the change, with half
                  // a step added to CA
                  kind    <= READ_ROUND;
                  request <= {1'b1, 1'b0, falling};
                  apply(b_late ? kept : kept + 5'd1);
                end
              end

              default: begin
                if (!falling) begin
                  balance_rise <= balance;
                  falling      <= 1'b1;
                  kind         <= READ_BINARY;
                  code         <= '0;
                  trial        <= 5'd16;
                  bit_index    <= 3'd4;
                  request      <= {1'b0, ARBITER_FALL};
                  apply(5'd16);
                end else begin
                  done         <= 1'b1;
                  state        <= SKEW_IDLE;
                  apply(middle[7:3]);
                end
              end
            endcase
          end

          default: state <= SKEW_IDLE;
        endcase
      end
    end
  end

endmodule
