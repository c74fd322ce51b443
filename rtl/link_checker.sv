// ==============================================================================
// link_checker.sv   PRBS15 check and code-error count of received beats
// ==============================================================================

`timescale 1ns / 1ps

module link_checker
  import trio_pkg::prbs15_beat;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,              // start of an alignment
  input  logic         enable,             // beats aligned
  input  logic         prbs_select,
  input  logic         valid,
  input  logic [127:0] beat,
  input  logic [7:0]   code_error,
  output logic         locked,
  output logic [15:0]  word_errors,
  output logic [15:0]  code_errors
);

  logic [14:0]  register;
  logic [127:0] expected;
  logic [7:0]   wrong;
  logic [16:0]  word_sum;
  logic [16:0]  code_sum;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, bits[i]};
  endfunction

  // ----------------------------------------------------------------------------
  // Seed, compare and count
  // ----------------------------------------------------------------------------
  // The first beat seeds the prediction from its word 7 and is not compared,
  // as word_checker takes its first word. The prediction then runs on from
  // its own register, so a corrupted word counts once.

  assign expected = prbs15_beat(register);

  always_comb begin
    for (int k = 0; k < 8; k++) wrong[k] = (beat[16 * k +: 16] != expected[16 * k +: 16]);
  end

  assign word_sum = {1'b0, word_errors} + {13'd0, ones(wrong)};
  assign code_sum = {1'b0, code_errors} + {13'd0, ones(code_error)};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      register    <= '0;
      word_errors <= '0;
      code_errors <= '0;
    end else if (clear) begin
      locked      <= 1'b0;
      word_errors <= '0;
      code_errors <= '0;
    end else begin
      if (!enable || !prbs_select) locked <= 1'b0;
      if (enable && valid) begin
        code_errors <= code_sum[16] ? 16'hFFFF : code_sum[15:0];
        if (prbs_select) begin
          locked <= 1'b1;
          if (!locked) begin
            register <= beat[126:112];
          end else begin
            register    <= expected[126:112];
            word_errors <= word_sum[16] ? 16'hFFFF : word_sum[15:0];
          end
        end
      end
    end
  end

endmodule
