// ==============================================================================
// word_demapper.sv   seven base-5 symbols back to a 16-bit word
// ==============================================================================

`timescale 1ns / 1ps

module word_demapper (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] group,          // symbol 0, the most significant digit, in bits 2:0
  output logic [15:0] word,           // of the group four clocks earlier
  output logic        code_error
);

  // ----------------------------------------------------------------------------
  // Share tables
  // ----------------------------------------------------------------------------
  // The value is summed from three looked-up shares (symbols 0 to 2, 3 and 4,
  // 5 and 6) rather than from seven weighted digits, which cuts the carry-save
  // tree to one level. An entry with a symbol above 4 is left at 0 because
  // the word is forced to 0 for such a group.

  function automatic int share_of(input logic [8:0] symbols, input int first, input int count);
    share_of = 0;
    for (int i = 0; i < count; i++) begin
      if (symbols[3 * i +: 3] > 3'd4) return 0;
      share_of = share_of + int'(symbols[3 * i +: 3]) * 5 ** (6 - first - i);
    end
  endfunction

  function automatic logic [512 * 17 - 1:0] share_table(input int first, input int count);
    for (int n = 0; n < 512; n++) share_table[17 * n +: 17] = 17'(share_of(9'(n), first, count));
  endfunction

  localparam logic [512 * 17 - 1:0] HIGH_TABLE   = share_table(0, 3);
  localparam logic [512 * 17 - 1:0] MIDDLE_TABLE = share_table(3, 2);
  localparam logic [512 * 17 - 1:0] LOW_TABLE    = share_table(5, 2);

  logic [6:0]  invalid;              // symbol i is 5 to 7
  logic [16:0] high_share;
  logic [16:0] middle_share;
  logic [16:0] low_share;
  logic [16:0] majority;

  logic [16:0] high;
  logic [16:0] middle;
  logic [16:0] low;
  logic [16:0] partial_sum;
  logic [16:0] partial_carry;
  logic [6:0]  low_bits;             // bits 5:0 and their carry
  logic [10:0] upper_sum;            // partial sum and carry from bit 6
  logic [10:0] upper_carry;
  logic [5:0]  settled_low;
  logic [6:0]  middle_bits;          // bits 11:6 and their carry
  logic [4:0]  top_sum;              // partial sum and carry from bit 12
  logic [4:0]  top_carry;
  logic [3:0]  invalid_delay;
  logic [4:0]  top_bits;
  logic [16:0] value;

  for (genvar i = 0; i < 7; i++) begin : symbol_check
    assign invalid[i] = group[3 * i + 2] & (group[3 * i +: 2] != 2'd0);
  end

  assign high_share   = HIGH_TABLE[17 * group[8:0] +: 17];
  assign middle_share = MIDDLE_TABLE[17 * group[14:9] +: 17];
  assign low_share    = LOW_TABLE[17 * group[20:15] +: 17];

  // Only the high share reaches bit 16, so no carry leaves it
  assign majority = (high & middle) | (high & low) | (middle & low);

  // ----------------------------------------------------------------------------
  // Pipeline
  // ----------------------------------------------------------------------------
  // Synthesis builds each add as a ripple carry, about 0.25 ns a bit in the
  // slow library, so a receive clock of 2.99 ns holds one of six bits with
  // margin. The lookup and the carry-save step take a clock each, and the
  // final add is split into bits 5:0, 11:6 and 16:12 over three clocks, the
  // last in the register that takes word and code_error.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high          <= '0;
      middle        <= '0;
      low           <= '0;
      partial_sum   <= '0;
      partial_carry <= '0;
      low_bits      <= '0;
      upper_sum     <= '0;
      upper_carry   <= '0;
      settled_low   <= '0;
      middle_bits   <= '0;
      top_sum       <= '0;
      top_carry     <= '0;
      invalid_delay <= '0;
    end else begin
      high          <= high_share;
      middle        <= middle_share;
      low           <= low_share;
      partial_sum   <= high ^ middle ^ low;
      partial_carry <= {majority[15:0], 1'b0};
      low_bits      <= {1'b0, partial_sum[5:0]} + {1'b0, partial_carry[5:0]};
      upper_sum     <= partial_sum[16:6];
      upper_carry   <= partial_carry[16:6];
      settled_low   <= low_bits[5:0];
      middle_bits   <= {1'b0, upper_sum[5:0]} + {1'b0, upper_carry[5:0]} + {6'd0, low_bits[6]};
      top_sum       <= upper_sum[10:6];
      top_carry     <= upper_carry[10:6];
      invalid_delay <= {invalid_delay[2:0], invalid != '0};
    end
  end

  // ----------------------------------------------------------------------------
  // Code check
  // ----------------------------------------------------------------------------

  assign top_bits   = top_sum + top_carry + {4'd0, middle_bits[6]};
  assign value      = {top_bits, middle_bits[5:0], settled_low};
  assign code_error = invalid_delay[3] | value[16];
  assign word       = invalid_delay[3] ? 16'd0 : value[15:0];

endmodule
