// ==============================================================================
// group_gearbox.sv   7:8 gearboxes between symbol groups and words
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Transmit: pairs of groups to words of eight slots
// ------------------------------------------------------------------------------

module group_gearbox_tx
  import trio_pkg::FLIP;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [41:0] pair,          // symbol 0 of the first group in bits 2:0
  input  logic        pair_valid,
  output logic        pair_ready,
  output logic [23:0] slots,         // slot 0 in bits 2:0, first in time
  output logic        slots_valid,
  output logic        underflow
);

  logic        running;
  logic [3:0]  held_count;
  logic [38:0] held;
  logic [3:0]  count_now;
  logic [41:0] taken;
  logic [62:0] combined;

  // A pair is taken whenever fewer than eight symbols are held. A start
  // while running drops what is held and begins again.
  assign count_now  = start ? 4'd0 : held_count;
  assign pair_ready = (start || running) && (count_now < 4'd8);
  assign underflow  = pair_ready && !pair_valid;
  assign taken      = pair_valid ? pair : {14{FLIP}};

  always_comb begin
    combined = {24'b0, start ? 39'b0 : held};
    if (pair_ready) combined |= {21'b0, taken} << (3 * count_now);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      held_count  <= '0;
      held        <= '0;
      slots       <= {8{FLIP}};
      slots_valid <= 1'b0;
    end else if (start || running) begin
      running     <= 1'b1;
      slots       <= combined[23:0];
      slots_valid <= 1'b1;
      held        <= combined[62:24];
      held_count  <= pair_ready ? count_now + 4'd6 : count_now - 4'd8;
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Receive: words of eight slots to pairs of groups
// ------------------------------------------------------------------------------

module group_gearbox_rx (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,         // with the word that holds the first group
  input  logic [2:0]  offset,        // slot of that group's first symbol
  input  logic [23:0] slots,
  input  logic        slots_valid,
  output logic [41:0] pair,
  output logic        pair_valid
);

  logic        running;
  logic [3:0]  held_count;
  logic [38:0] held;
  logic        first_word;
  logic [3:0]  count_now;
  logic [23:0] arriving;
  logic [3:0]  arriving_count;
  logic [4:0]  total;
  logic [62:0] combined;

  // The slots ahead of offset in the first word hold the sync word
  assign first_word     = start && slots_valid;
  assign count_now      = first_word ? 4'd0 : held_count;
  assign arriving       = first_word ? slots >> (3 * offset) : slots;
  assign arriving_count = first_word ? 4'd8 - {1'b0, offset} : 4'd8;
  assign total          = {1'b0, count_now} + {1'b0, arriving_count};
  assign combined       = {24'b0, first_word ? 39'b0 : held} | ({39'b0, arriving} << (3 * count_now));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      held_count <= '0;
      held       <= '0;
      pair       <= '0;
      pair_valid <= 1'b0;
    end else begin
      pair_valid <= 1'b0;
      if (first_word || (running && slots_valid)) begin
        running <= 1'b1;
        if (total >= 5'd14) begin
          pair       <= combined[41:0];
          pair_valid <= 1'b1;
          held       <= {18'b0, combined[62:42]};
          held_count <= 4'(total - 5'd14);
        end else begin
          held       <= combined[38:0];
          held_count <= total[3:0];
        end
      end
    end
  end

endmodule
