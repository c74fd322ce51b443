// ==============================================================================
// word_demapper.sv   seven base-5 symbols back to a 16-bit word
// ==============================================================================

`timescale 1ns / 1ps

module word_demapper (
  input  logic [20:0] group,          // symbol 0, the most significant digit, in bits 2:0
  output logic [15:0] word,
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

  logic [16:0] value;
  logic [6:0]  invalid;              // symbol i is 5 to 7

  assign value = HIGH_TABLE[17 * group[8:0] +: 17]
               + MIDDLE_TABLE[17 * group[14:9] +: 17]
               + LOW_TABLE[17 * group[20:15] +: 17];

  // ----------------------------------------------------------------------------
  // Code check
  // ----------------------------------------------------------------------------

  for (genvar i = 0; i < 7; i++) begin : symbol_check
    assign invalid[i] = group[3 * i + 2] & (group[3 * i +: 2] != 2'd0);
  end

  assign code_error = (invalid != '0) | value[16];
  assign word       = (invalid != '0) ? 16'd0 : value[15:0];

endmodule
