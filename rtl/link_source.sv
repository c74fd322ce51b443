// ==============================================================================
// link_source.sv   user beats or PRBS15 words to the four trios
// ==============================================================================

`timescale 1ns / 1ps

module link_source
  import trio_pkg::prbs15_beat;
#(
  parameter logic [14:0] SEED = 15'h7FFF
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             prbs_select,
  input  logic             restart,            // back to the seed

  input  logic [127:0]     user_data,          // word 0 in bits 15:0
  input  logic             user_valid,
  output logic             user_ready,

  input  logic [3:0]       tx_ready,
  output logic [3:0][31:0] tx_words,
  output logic [3:0]       tx_valid
);

  logic [127:0] prbs_beat;
  logic [127:0] beat;
  logic         all_ready;

  // ----------------------------------------------------------------------------
  // Beat to pairs
  // ----------------------------------------------------------------------------
  // Word k goes to trio k mod 4, so trio t carries words t and t + 4. A trio
  // that is ready while another is not sends its idle pair, so the words of a
  // beat are never split.

  assign all_ready  = (tx_ready == 4'hF);
  assign beat       = prbs_select ? prbs_beat : user_data;
  assign user_ready = all_ready && !prbs_select;

  always_comb begin
    for (int t = 0; t < 4; t++) begin
      tx_words[t] = {beat[16 * (t + 4) +: 16], beat[16 * t +: 16]};
      tx_valid[t] = all_ready && (prbs_select || user_valid);
    end
  end

  // ----------------------------------------------------------------------------
  // PRBS15 beats
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                         prbs_beat <= prbs15_beat(SEED);
    else if (restart)                   prbs_beat <= prbs15_beat(SEED);
    else if (prbs_select && all_ready)  prbs_beat <= prbs15_beat(prbs_beat[126:112]);
  end

endmodule
